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
    // count[4] is high for clk periods 16 to 31, and the counter wraps to zero at period 32, when the clamp
    // opens. It then counts the fast start and parks at 5 once that has ended, so done stays high.
    logic [4:0] count;
    logic       done;
    logic       settled;

    assign done = ~pre | (en_main & ~count[4]);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count   <= '0;
            en_main <= 1'b0;
        end else begin
            if (!settled) count <= count + 5'd1;
            if (count[4]) en_main <= 1'b1;
        end

    // output clamp, closed from reset until the sequence ends
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) pre <= 1'b1;
        else          pre <= ~done;

    // fast start
    // The full width runs at the clk rate for 5 periods after the clamp opens, whatever RANGE says, so the low
    // range starts near its own level instead of rising from VIN at 2 MHz. At 100 uA that leaves VOUT 7 mV below
    // the level at ss_cold, 1.08 V, and 20 mV above it at ff_cold, 1.32 V. At ss_cold 6 periods overshot by
    // 25 mV and 17 by 100 mV, which the low rate takes off with a time constant of about 0.8 us.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)              settled <= 1'b0;
        else if (!pre && count[2]) settled <= 1'b1;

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
        else          en_full <= done & (range_sync[1] | ~settled) & sel_fast;

    // clock select
    // sel_fast moves on the falling clk edge and only while div is low, so both
    // mux inputs are low whenever the select changes.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)  sel_fast <= 1'b0;
        else if (!div) sel_fast <= ~settled | range_sync[1] | en_full;

    assign ck = sel_fast ? clk : div;

endmodule
