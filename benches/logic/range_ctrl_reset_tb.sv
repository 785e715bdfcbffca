`timescale 1ns/1ps

module range_ctrl_reset_tb;

    localparam realtime HALF    = 25.0;
    localparam realtime PERIOD  = 2 * HALF;
    localparam int      PERIODS = 120;

    // every input unknown from the start; the kit's flops and the RTL's registers start unknown too
    logic clk     = 1'bx;
    logic rst_n   = 1'bx;
    logic range_i = 1'bx;

    wire ck, en_main, en_full, pre;

    range_ctrl dut (
        .clk(clk), .rst_n(rst_n), .range_i(range_i),
        .ck(ck), .en_main(en_main), .en_full(en_full), .pre(pre)
    );

    bit checking = 0;
    bit [3:0] unknown = '0;
    int samples = 0;
    int unknown_samples = 0;

    function automatic void sample();
        logic [3:0] outputs = {ck, en_main, en_full, pre};
        string names [4] = '{"pre", "en_full", "en_main", "ck"};
        if (!checking) return;
        samples += 1;
        for (int index = 0; index < 4; index++)
            if ($isunknown(outputs[index])) begin
                if (!unknown[index]) $display("miss %t: %s unknown", $realtime, names[index]);
                unknown[index] = 1'b1;
                unknown_samples += 1;
            end
    endfunction

    // on every output change and in the middle of every CLK half period
    always @(ck or en_main or en_full or pre) sample();

    initial begin
        $timeformat(-9, 3, " ns", 12);
        #(2 * PERIOD + 3);

        // clocked with rst_n and RANGE still unknown
        repeat (4) begin
            #(HALF) clk = 1'b1;
            #(HALF) clk = 1'b0;
        end

        // reset asserted while the clock is unknown again
        $display("note %0d outputs unknown before the reset", $countones({$isunknown(ck), $isunknown(en_main),
                 $isunknown(en_full), $isunknown(pre)}));
        clk = 1'bx;
        #(HALF + 7) rst_n = 1'b0;
        #1 checking = 1;
        #(HALF) sample();

        // clock running in reset, RANGE known only later
        clk = 1'b0;
        fork
            forever #(HALF) begin
                clk = ~clk;
                #(HALF / 2) sample();
            end
            begin
                #(3 * PERIOD + 5) range_i = 1'b1;
                #(2 * PERIOD + 11) rst_n = 1'b1;

                // start-up, then both rate changes
                #(50 * PERIOD) range_i = 1'b0;
                #(40 * PERIOD) range_i = 1'b1;
                #(PERIODS * PERIOD - 90 * PERIOD);
                $display("note %0d samples, %0d unknown", samples, unknown_samples);
                $display("unknown_outputs = %0d", $countones(unknown));
                $finish;
            end
        join
    end

endmodule
