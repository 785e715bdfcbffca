`timescale 1ns/1ps

module range_ctrl_model #(
    parameter int SYNC_STAGES  = 2,
    parameter int WELL_PERIODS = 16,
    parameter int MAIN_PERIODS = 16,
    parameter int FAST_PERIODS = 5,
    parameter int DIVIDE       = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range_i,
    output logic ck,
    output logic en_main,
    output logic en_full,
    output logic pre
);

    logic full_rate;
    logic slow_level;
    int   slow_edges;

    assign ck = full_rate ? clk : slow_level;

    // RANGE as the logic sees it, two rising edges late
    logic [SYNC_STAGES-1:0] range_history = '0;
    logic                   range_seen;

    always @(posedge clk) range_history <= {range_history[SYNC_STAGES-2:0], range_i};
    assign range_seen = range_history[SYNC_STAGES-1];

    task automatic hold_off();
        full_rate  = 1'b0;
        slow_level = 1'b0;
        slow_edges = 0;
        en_main    = 1'b0;
        en_full    = 1'b0;
        pre        = 1'b1;
    endtask

    always @(negedge rst_n) disable steps;

    // The reset synchroniser lets go on the second rising edge after rst_n rises, and ck starts on the falling
    // edge that follows, so the first ck period begins on the third.
    always begin : steps
        hold_off();
        wait (rst_n === 1'b1);
        repeat (SYNC_STAGES) @(posedge clk);

        // well pump alone, then the 1 : 10 segments into the clamped output
        @(negedge clk) full_rate = 1'b1;
        @(posedge clk);
        repeat (WELL_PERIODS) @(posedge clk);
        en_main = 1'b1;
        repeat (MAIN_PERIODS) @(posedge clk);

        // clamp open, full width at the CLK rate whatever RANGE says
        pre     = 1'b0;
        en_full = 1'b1;
        repeat (FAST_PERIODS) @(posedge clk);

        // from here the rate and width follow RANGE
        forever begin
            if (full_rate) begin
                en_full = range_seen;
            end else begin
                slow_edges += 1;
                if (slow_edges == DIVIDE / 2) begin
                    slow_level = ~slow_level;
                    slow_edges = 0;
                end
            end

            // the rate changes only on a falling edge with ck low on both sides, and the full width is
            // already off when the clock slows down
            @(negedge clk);
            if (full_rate && !en_full && !range_seen) begin
                full_rate  = 1'b0;
                slow_level = 1'b0;
                slow_edges = 0;
            end else if (!full_rate && !slow_level && range_seen) begin
                full_rate = 1'b1;
            end
            @(posedge clk);
        end
    end

endmodule
