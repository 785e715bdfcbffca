module range_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range_i,
    output logic ck,
    output logic en_main,
    output logic en_full,
    output logic pre
);

    // reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // range synchroniser
    logic [1:0] range_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) range_sync <= 2'b00;
        else          range_sync <= {range_sync[0], range_i};

    // start-up sequence
    // count[4] is high for clk periods 16 to 31, and the counter parks at zero
    // once en_main is up, so done stays high from period 32 on.
    logic [4:0] count;
    logic       done;

    assign done = en_main & ~count[4];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count   <= '0;
            en_main <= 1'b0;
        end else begin
            if (!done) count <= count + 5'd1;
            if (count[4]) en_main <= 1'b1;
        end

    // output clamp, closed from reset until the sequence ends
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) pre <= 1'b1;
        else          pre <= ~done;

    // divide by ten, held low at full rate
    logic       sel_fast;
    logic [2:0] phase;
    logic       div;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase <= '0;
            div   <= 1'b0;
        end else if (sel_fast) begin
            phase <= '0;
            div   <= 1'b0;
        end else if (phase == 3'd4) begin
            phase <= '0;
            div   <= ~div;
        end else begin
            phase <= phase + 3'd1;
        end

    // width enable
    // en_full rises only once ck is at full rate and falls before ck slows down.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) en_full <= 1'b0;
        else          en_full <= done & range_sync[1] & sel_fast;

    // clock select
    // sel_fast moves on the falling clk edge and only while div is low, so both
    // mux inputs are low whenever the select changes.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)  sel_fast <= 1'b0;
        else if (!div) sel_fast <= ~done | range_sync[1] | en_full;

    assign ck = sel_fast ? clk : div;

endmodule
