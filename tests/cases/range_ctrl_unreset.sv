// range_ctrl's ports around one register that the reset never clears
module range_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range_i,
    output logic ck,
    output logic en_main,
    output logic en_full,
    output logic pre
);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {en_main, pre} <= 2'b01;
        else        {en_main, pre} <= 2'b10;

    always_ff @(posedge clk) en_full <= en_full ^ range_i;

    assign ck = clk & en_main;

endmodule
