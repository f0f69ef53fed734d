// Self-checking bench of balance_search around the real-number model of the front end

`timescale 1ns / 1ps

module sar_tb;

    localparam real IF_MHZ = 5.0;
    localparam integer SEARCH_STROBES = 7;

    // clocks, LO edges from absolute time so that they can meet the clock edges exactly
    real  drive_mhz = 100.0;
    real  lo_offset = 5.0;
    logic clk = 1'b0;
    logic lo_clk = 1'b0;

    function automatic real drive_half();
        return 500.0 / drive_mhz;
    endfunction

    function automatic real lo_half();
        return 500.0 / (drive_mhz + IF_MHZ);
    endfunction

    initial begin : drive_source
        forever begin
            #(drive_half()) clk = ~clk;
        end
    end

    initial begin : lo_source
        integer n;
        real    next_edge, half, origin;
        n = 0;
        half = lo_half();
        origin = lo_offset;
        forever begin
            if (lo_half() != half || lo_offset != origin) begin
                half = lo_half();
                origin = lo_offset;
                n = $rtoi($floor(($realtime - origin) / half)) + 1;
            end
            next_edge = origin + n * half;
            while (next_edge <= $realtime) begin
                n = n + 1;
                next_edge = origin + n * half;
            end
            #(next_edge - $realtime);
            lo_clk = (n % 2 == 0);
            n = n + 1;
        end
    end

    // search and model
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       range_select = 1'b0;
    logic [4:0] strobe_delay = 5'd9;
    logic [5:0] t;
    logic       round, strobe, done, at_limit, comp;

    balance_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .lo_clk(lo_clk), .comp(comp),
        .strobe_delay(strobe_delay), .t(t), .round(round), .strobe(strobe),
        .done(done), .at_limit(at_limit)
    );

    // Each model takes the drive clock only while the bench needs it, because a
    // model update costs milliseconds in Icarus. Its first update after a pause
    // reads a long period, and its low-pass forgets that within a beat.
    logic plant_clock_on = 1'b0;
    logic probe_clock_on = 1'b0;
    wire  plant_clk = clk & plant_clock_on;
    wire  probe_clk = clk & probe_clock_on;

    bilharm_model plant (
        .drv_clk(plant_clk), .lo_clk(lo_clk), .t(t), .round(round), .range(range_select),
        .strobe(strobe), .comp(comp)
    );

    // A second model, with the same parameters and sensor, that the bench strobes
    // itself at a fixed code to find the model's own balance.
    logic [5:0] probe_code = 6'd0;
    logic       probe_strobe = 1'b0;
    logic       probe_comp;

    bilharm_model probe (
        .drv_clk(probe_clk), .lo_clk(lo_clk), .t(probe_code), .round(1'b0), .range(range_select),
        .strobe(probe_strobe), .comp(probe_comp)
    );

    integer failures = 0;
    integer checks = 0;

    task automatic check(input logic condition, input string what);
        checks = checks + 1;
        if (condition !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL %s (range %0d, sensor %0.2f fF, delay %0d, LO offset %0.2f ns) at %0t",
                     what, range_select, plant.sensor_ff, strobe_delay, lo_offset, $time);
        end
    endtask

    // Beat reference. The LO gains 0.48 ns on the clock each cycle at 100 MHz, so
    // the rise that the search's synchroniser first samples high comes less than
    // 0.48 ns before that edge, and an advance of x means that the rise met a
    // rising clock edge (the beat) 21 x before it. The sampler runs on the gated clock, which
    // reaches the synchroniser a delta after clk.
    real  last_lo_rise = 0.0;
    real  beat_time = 0.0;
    logic lo_sample = 1'b0;

    always @(posedge lo_clk) last_lo_rise = $realtime;

    always @(posedge dut.search_clk) begin
        real advance;
        if (lo_clk === 1'b1 && lo_sample === 1'b0) begin
            // a rise on this very edge may not have reached last_lo_rise yet
            advance = ($realtime - last_lo_rise > lo_half()) ? 0.0 : $realtime - last_lo_rise;
            beat_time = $realtime - advance * (drive_mhz + IF_MHZ) / IF_MHZ;
        end
        lo_sample <= lo_clk;
    end

    // strobe phase, spacing, width and code settling during a search
    real    last_code_change = 0.0;
    real    last_strobe = -1.0;
    integer strobe_count = 0;

    always @(t or round) last_code_change = $realtime;

    always @(posedge strobe) begin
        real lag, low, high;
        // a whole number of half cycles after the beat, counting the synchronisers,
        // within the half cycle that the falling-edge sample resolves
        lag  = $realtime - beat_time;
        low  = 20.0 + 5.0 * strobe_delay - 0.05;
        high = 25.0 + 5.0 * strobe_delay + 0.05;
        check(lag >= low && lag <= high, $sformatf("strobe %0.2f ns after the beat", lag));
        check($realtime - last_code_change >= 150.0, "code settled before the strobe");
        if (strobe_count > 0)
            check($realtime - last_strobe > 199.99 && $realtime - last_strobe < 200.01,
                  $sformatf("strobes %0.2f ns apart", $realtime - last_strobe));
        last_strobe = $realtime;
        strobe_count = strobe_count + 1;
    end

    // an abort may cut a strobe short
    logic aborting = 1'b0;

    always @(negedge strobe) begin
        if (last_strobe >= 0.0 && !aborting) check($realtime - last_strobe >= 25.0, "strobe width");
    end

    // the gated clock's edges, counted while no search runs
    integer gated_edges = 0;
    always @(posedge dut.search_clk) gated_edges = gated_edges + 1;

    // probe decision at one code: two whole beats to settle, then a strobe in the
    // middle of the search's own window after the beat
    logic probe_sample = 1'b0;
    event probe_beat;

    always @(posedge clk) begin
        if (lo_clk === 1'b1 && probe_sample === 1'b0) -> probe_beat;
        probe_sample <= lo_clk;
    end

    task automatic probe_decision(input integer code, output logic decision);
        real strobe_at;
        probe_code = code[5:0];
        @(negedge clk) probe_clock_on = 1'b1;
        @(probe_beat);
        @(probe_beat);
        strobe_at = last_lo_rise + 22.5 + 5.0 * strobe_delay;
        #(strobe_at - $realtime) probe_strobe = 1'b1;
        #30 probe_strobe = 1'b0;
        decision = probe_comp;
        @(negedge clk) probe_clock_on = 1'b0;
    endtask

    // sensor at which one code balances, by bisection
    task automatic balance_point(input integer code, input real low_ff, input real high_ff,
                                 output real point_ff);
        real  low, high;
        logic above;
        integer i;
        low = low_ff;
        high = high_ff;
        for (i = 0; i < 9; i = i + 1) begin
            set_sensor((low + high) / 2.0);
            probe_decision(code, above);
            if (above === 1'b1) high = (low + high) / 2.0;
            else                low = (low + high) / 2.0;
        end
        point_ff = (low + high) / 2.0;
    endtask

    task automatic set_sensor(input real value_ff);
        plant.sensor_ff = value_ff;
        probe.sensor_ff = value_ff;
    endtask

    // bank ends of the loaded range, from the probe
    real code0_ff, code63_ff, step_ff;

    task automatic select_range(input integer which);
        string path;
        path = $sformatf("model/params/tt_r%0d.params", which);
        range_select = which[0];
        plant.load(path);
        probe.load(path);
        if (which == 0) begin
            balance_point(0, 0.0, 80.0, code0_ff);
            balance_point(63, 40.0, 200.0, code63_ff);
        end else begin
            balance_point(0, 0.0, 160.0, code0_ff);
            balance_point(63, 120.0, 480.0, code63_ff);
        end
        step_ff = (code63_ff - code0_ff) / 63.0;
        $display("range %0d: code 0 balances %0.2f fF, code 63 %0.2f fF, step %0.3f fF",
                 which, code0_ff, code63_ff, step_ff);
        check(step_ff > 0.5 && step_ff < 10.0, $sformatf("model step %0.3f fF", step_ff));
    endtask

    task automatic start_search();
        strobe_count = 0;
        last_strobe = -1.0;
        @(negedge clk) plant_clock_on = 1'b1;
        @(posedge clk);
        #1 start = 1'b1;
    endtask

    task automatic wait_done(input real limit_ns, output logic finished);
        real begin_time;
        begin_time = $realtime;
        while (done !== 1'b1 && $realtime - begin_time < limit_ns) @(posedge clk);
        finished = (done === 1'b1);
        @(negedge clk) plant_clock_on = 1'b0;
    endtask

    task automatic stop_search(input logic [5:0] code);
        #1 start = 1'b0;
        // two synchroniser edges, then the gate passes the edge that takes it
        repeat (2) @(posedge clk);
        #1 check(done === 1'b1, "start held for two synchroniser edges");
        @(posedge clk);
        #1 check(done === 1'b0 && t === code && round === 1'b1, "done cleared, code kept");
    endtask

    // found code against the model's balance, within one step, and at_limit
    task automatic judge(input real value_ff);
        logic above;
        integer code;
        code = t;
        if (code > 0) begin
            probe_decision(code - 1, above);
            check(above === 1'b1, $sformatf("code %0d: sensor above the balance of code %0d", code, code - 1));
        end
        if (code < 62) begin
            probe_decision(code + 2, above);
            check(above === 1'b0, $sformatf("code %0d: sensor below the balance of code %0d", code, code + 2));
        end
        if (value_ff < code0_ff - 0.25 * step_ff || value_ff > code63_ff + 0.75 * step_ff)
            check(at_limit === 1'b1, $sformatf("at_limit %b beyond the bank", at_limit));
        else if (value_ff > code0_ff + 0.25 * step_ff && value_ff < code63_ff + 0.25 * step_ff)
            check(at_limit === 1'b0, $sformatf("at_limit %b within the bank", at_limit));
        if (value_ff < code0_ff - 0.25 * step_ff) check(t === 6'd0, "code 0 below the bank");
        if (value_ff > code63_ff + 0.75 * step_ff) check(t === 6'd63, "code 63 above the bank");
    endtask

    task automatic search(input real value_ff, input real offset, input logic [4:0] delay);
        logic finished;
        lo_offset = offset;
        strobe_delay = delay;
        set_sensor(value_ff);
        repeat (40) @(posedge clk);
        check(done === 1'b0 && round === 1'b1 && strobe === 1'b0, "idle outputs");
        start_search();
        wait_done(2000.0, finished);
        check(finished, "done within 2 us");
        check(round === 1'b1, "round high after the search");
        check(strobe_count == SEARCH_STROBES, $sformatf("%0d strobes", strobe_count));
        judge(value_ff);
        stop_search(t);
    endtask

    // values over a range: air, full scale, points between, and 10 % of the
    // bank's span beyond each of its ends
    task automatic sweep(input real air_ff, input real full_ff);
        real    values[0:8];
        real    offsets[0:4];
        real    span, scale;
        integer i;
        span = code63_ff - code0_ff;
        scale = full_ff - air_ff;
        values = '{air_ff, air_ff + 0.13 * scale, air_ff + 0.38 * scale, air_ff + 0.5 * scale,
                   air_ff + 0.71 * scale, air_ff + 0.94 * scale, full_ff,
                   code0_ff - 0.1 * span, code63_ff + 0.1 * span};
        offsets = '{5.0, 0.0, 2.4, 7.3, 9.1};
        for (i = 0; i < 9; i = i + 1)
            search(values[i], offsets[i % 5], 5'd9);
    endtask

    initial begin : watchdog
        #3ms;
        failures = failures + 1;
        $display("FAIL the bench did not finish in 3 ms");
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        logic   finished;
        logic [5:0] held_t;
        logic   held_round, held_done, held_limit;
        integer edges_before;

        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;

        // both ranges over their span
        select_range(0);
        sweep(30.0, 80.0);
        select_range(1);
        sweep(80.0, 240.0);

        // strobe timing for other delays, LO on the clock edge among them
        search(150.0, 0.0, 5'd12);
        search(150.0, 0.0, 5'd13);
        search(150.0, 3.3, 5'd6);

        // start on a clock edge, twice to take both sides of the race
        strobe_delay = 5'd9;
        lo_offset = 5.0;
        set_sensor(120.0);
        repeat (2) begin
            repeat (40) @(posedge clk);
            strobe_count = 0;
            last_strobe = -1.0;
            @(negedge clk) plant_clock_on = 1'b1;
            @(posedge clk) start = 1'b1;
            wait_done(2000.0, finished);
            check(finished, "done after start on a clock edge");
            check(strobe_count == SEARCH_STROBES, $sformatf("%0d strobes after start on a clock edge", strobe_count));
            judge(120.0);
            @(negedge clk) start = 1'b0;
            repeat (3) @(posedge clk);
            #1 check(done === 1'b0, "done cleared after start on a clock edge");
        end

        // abort by start restores the reset code and stops the clock
        set_sensor(200.0);
        repeat (40) @(posedge clk);
        start_search();
        #700 start = 1'b0;
        aborting = 1'b1;
        repeat (3) @(posedge clk);
        // the falling-edge copy of the strobe drops half a cycle later
        #6 check(t === 6'b100000 && round === 1'b1 && done === 1'b0 && at_limit === 1'b0 && strobe === 1'b0,
                 "abort restores the reset state");
        edges_before = gated_edges;
        repeat (20) @(posedge clk);
        check(gated_edges == edges_before, "gate closed after an abort");
        aborting = 1'b0;
        plant_clock_on = 1'b0;
        search(200.0, 5.0, 5'd9);

        // reset mid-search, then a new search
        set_sensor(100.0);
        start_search();
        #900 rst_n = 1'b0;
        #1 check(t === 6'b100000 && round === 1'b1 && done === 1'b0 && at_limit === 1'b0 && strobe === 1'b0,
                 "reset mid-search, asynchronous");
        start = 1'b0;
        plant_clock_on = 1'b0;
        #50 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        search(100.0, 5.0, 5'd9);

        // after done, the drive clock at 1 and 2 GHz leaves the outputs and the
        // gated clock alone
        set_sensor(170.0);
        repeat (40) @(posedge clk);
        start_search();
        wait_done(2000.0, finished);
        check(finished, "done before the fast clock");
        judge(170.0);
        repeat (3) @(posedge clk);
        held_t = t;
        held_round = round;
        held_done = done;
        held_limit = at_limit;
        edges_before = gated_edges;
        drive_mhz = 1000.0;
        #1000;
        check(t === held_t && round === held_round && done === held_done && at_limit === held_limit &&
              strobe === 1'b0, "outputs held at a 1 GHz drive");
        drive_mhz = 2000.0;
        #1000;
        check(t === held_t && round === held_round && done === held_done && at_limit === held_limit &&
              strobe === 1'b0, "outputs held at a 2 GHz drive");
        check(gated_edges == edges_before, $sformatf("%0d gated clock edges after done", gated_edges - edges_before));
        drive_mhz = 100.0;
        repeat (3) @(posedge clk);
        stop_search(held_t);

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
