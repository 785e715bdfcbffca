`timescale 1ns/1ps

module range_ctrl_tb;

    localparam realtime HALF    = 25.0;
    localparam realtime PERIOD  = 2 * HALF;
    localparam realtime SKEW    = 2.0;
    localparam realtime SHORTEST = HALF - 0.001;
    localparam int      DIVIDE  = 10;
    localparam int      SHOWN   = 20;

    logic clk     = 1'b0;
    logic rst_n   = 1'b0;
    logic range_i = 1'b1;

    wire ck, en_main, en_full, pre;
    wire model_ck, model_main, model_full, model_pre;

    range_ctrl dut (
        .clk(clk), .rst_n(rst_n), .range_i(range_i),
        .ck(ck), .en_main(en_main), .en_full(en_full), .pre(pre)
    );

    range_ctrl_model #(.DIVIDE(DIVIDE)) model (
        .clk(clk), .rst_n(rst_n), .range_i(range_i),
        .ck(model_ck), .en_main(model_main), .en_full(model_full), .pre(model_pre)
    );

    always #(HALF) clk = ~clk;

    int failures = 0;
    int checks   = 0;
    int seed     = 1;

    function automatic void miss(string text);
        failures += 1;
        if (failures <= SHOWN) $display("miss %t: %s", $realtime, text);
    endfunction

    // outputs against the model, in the middle of every CLK half period
    function automatic void compare(string name, logic seen, logic expected);
        checks += 1;
        if (seen !== expected) miss($sformatf("%s is %b, expected %b", name, seen, expected));
    endfunction

    always @(clk) begin
        #(HALF / 2);
        compare("ck", ck, model_ck);
        compare("en_main", en_main, model_main);
        compare("en_full", en_full, model_full);
        compare("pre", pre, model_pre);
    end

    // outputs move only on a CLK edge or when rst_n falls
    function automatic bit on_clk_edge(realtime when);
        return when - HALF * $floor(when / HALF + 0.5) < 0.0005 && HALF * $floor(when / HALF + 0.5) - when < 0.0005;
    endfunction

    function automatic void timed(string name);
        if ($realtime > 0 && rst_n !== 1'b0 && !on_clk_edge($realtime)) miss($sformatf("%s moved between CLK edges", name));
    endfunction

    always @(ck) timed("ck");
    always @(en_main) timed("en_main");
    always @(en_full) timed("en_full");
    always @(pre) timed("pre");

    // no ck pulse shorter than a CLK half period, except one cut short by the reset
    realtime ck_changed = 0;

    always @(ck) begin
        if ($realtime > 0 && rst_n !== 1'b0 && $realtime - ck_changed < SHORTEST)
            miss($sformatf("ck pulse of %.3f ns", $realtime - ck_changed));
        ck_changed = $realtime;
    end

    // rate changes of the model, for coverage
    int to_divided = 0;
    int to_full    = 0;

    always @(model.full_rate)
        if (rst_n === 1'b1 && model_pre === 1'b0) begin
            if (model.full_rate) to_full += 1;
            else                 to_divided += 1;
        end

    // stimulus helpers
    function automatic realtime clear_of_edges(realtime delay);
        realtime at = $realtime + delay;
        realtime into = at - HALF * $floor(at / HALF);
        if (into < 0.002 || into > HALF - 0.002) return delay + 0.005;
        return delay;
    endfunction

    task automatic set_range(realtime delay, logic value);
        #(clear_of_edges(delay)) range_i = value;
    endtask

    task automatic settle_divided();
        wait (rst_n === 1'b1 && model_pre === 1'b0 && !model.full_rate && range_i === 1'b0);
        repeat (2) @(posedge model_ck);
    endtask

    task automatic settle_full();
        wait (rst_n === 1'b1 && model_pre === 1'b0 && model.full_rate && model_full && range_i === 1'b1);
        repeat (4) @(posedge clk);
    endtask

    function automatic realtime random_delay(realtime longest);
        int unsigned picoseconds = $unsigned($random(seed)) % $rtoi(longest * 1000);
        return picoseconds / 1000.0;
    endfunction

    initial begin
        $timeformat(-9, 3, " ns", 12);

        // start-up with RANGE high, then a reset at full rate
        #(4 * PERIOD + 7);
        rst_n = 1'b1;
        #(60 * PERIOD + 3);
        rst_n = 1'b0;

        // start-up with RANGE low, through the fast start into the divided clock
        #(2 * PERIOD + 11) range_i = 1'b0;
        #(PERIOD) rst_n = 1'b1;
        #(70 * PERIOD);

        // divided to full at every CLK edge of a divided period, just before and just after it
        for (int edge_number = 0; edge_number < 2 * DIVIDE; edge_number++)
            for (int after = 0; after < 2; after++) begin
                settle_divided();
                set_range(edge_number * HALF + (after ? SKEW : HALF - SKEW), 1'b1);
                set_range(12 * PERIOD, 1'b0);
            end

        // full to divided, and back at every CLK edge of the next 20 periods, which hold the first divided period
        set_range(PERIOD, 1'b1);
        for (int edge_number = 0; edge_number < 2 * (2 * DIVIDE); edge_number++)
            for (int after = 0; after < 2; after++) begin
                settle_full();
                set_range(after ? SKEW : HALF - SKEW, 1'b0);
                set_range(edge_number * HALF + SKEW, 1'b1);
            end
        settle_full();
        set_range(PERIOD, 1'b0);

        // short RANGE pulses from every CLK edge of a divided period
        for (int edge_number = 0; edge_number < 2 * DIVIDE; edge_number++)
            for (int width = 1; width <= 8; width++) begin
                settle_divided();
                set_range(edge_number * HALF + SKEW, 1'b1);
                set_range(width * HALF, 1'b0);
            end

        // RANGE changes at random instants and widths
        for (int change = 0; change < 400; change++)
            set_range(0.3 + random_delay(40 * PERIOD), ~range_i);

        // resets at random instants, each followed by a start-up
        for (int reset = 0; reset < 8; reset++) begin
            #(clear_of_edges(random_delay(30 * PERIOD)));
            rst_n = 1'b0;
            #(clear_of_edges(random_delay(3 * PERIOD)));
            range_i = reset % 2;
            #(clear_of_edges(random_delay(3 * PERIOD)));
            rst_n = 1'b1;
            set_range(random_delay(50 * PERIOD), ~range_i);
            #(60 * PERIOD);
        end

        if (to_divided < 100 || to_full < 100)
            miss($sformatf("only %0d changes to the divided clock and %0d to full rate", to_divided, to_full));
        $display("note %0d rate changes to divided and %0d to full rate", to_divided, to_full);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a sweep waiting for a state that never comes would hang the run
    initial begin
        #(5e6);
        $display("error: the bench did not end within 5 ms of simulated time");
        $fatal(1);
    end

endmodule
