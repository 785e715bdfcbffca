module range_ctrl (
    input  logic clk,
    input  logic rst_n
    output logic ck
