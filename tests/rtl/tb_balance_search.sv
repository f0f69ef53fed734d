`timescale 1ns / 1ps

module tb_balance_search;

    localparam real STEP = 1.0;
    localparam real LO_HALF = 1000.0 / 210.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       lo_level = 1'b0;
    logic       lo_blank = 1'b0;
    wire        lo_clk = lo_blank ? 1'bx : lo_level;
    logic       comp = 1'b0;
    logic [4:0] strobe_delay = 5'd12;
    logic [5:0] t;
    logic       round, strobe, done, at_limit;

    integer passed = 0;
    integer failed = 0;

    real sensor = 0.0;
    real lo_offset = 5.0;
    real last_lo_rise = 0.0;
    real beat_lo_edge = 0.0;
    real last_code_change = 0.0;
    real last_strobe = -1.0;
    integer strobe_count = 0;
    real spacing_slack = 0.01;
    logic lo_sample = 1'b0;

    balance_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .lo_clk(lo_clk), .comp(comp),
        .strobe_delay(strobe_delay), .t(t), .round(round), .strobe(strobe),
        .done(done), .at_limit(at_limit)
    );

    always #5 clk = ~clk;

    // LO edges from absolute time, so they meet the clock edges exactly
    initial begin : lo_source
        integer n;
        real next_edge;
        n = 0;
        forever begin
            next_edge = lo_offset + n * LO_HALF;
            while (next_edge <= $realtime) begin
                n = n + 1;
                next_edge = lo_offset + n * LO_HALF;
            end
            #(next_edge - $realtime);
            lo_level = (n % 2 == 0);
            n = n + 1;
        end
    end

    // behavioural bridge and comparator
    function automatic real reference(input logic [5:0] code, input logic half);
        return (code + (half ? 0.5 : 0.0)) * STEP;
    endfunction

    always @(posedge strobe) begin
        comp <= #1.5 (sensor > reference(t, round));
    end

    // beat reference: the LO rise that the clock first samples high
    always @(posedge lo_level) last_lo_rise = $realtime;

    // sampled on the gated clock, which reaches the synchroniser a delta after clk
    always @(posedge dut.search_clk) begin
        // a rise on this very edge may not have reached last_lo_rise yet
        if (lo_level === 1'b1 && lo_sample === 1'b0)
            beat_lo_edge = ($realtime - last_lo_rise > LO_HALF) ? $realtime : last_lo_rise;
        lo_sample <= lo_level;
    end

    always @(t or round) last_code_change = $realtime;

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) passed = passed + 1;
        else begin
            failed = failed + 1;
            $display("FAIL %s (sensor %0.2f, delay %0d, LO offset %0.2f) at %0t",
                     what, sensor, strobe_delay, lo_offset, $time);
        end
    endtask

    // strobe phase, spacing and code settling
    always @(posedge strobe) begin
        real lag, low, high;
        lag  = $realtime - beat_lo_edge;
        low  = 20.0 + 5.0 * strobe_delay - 0.01;
        // An LO fall on a falling clock edge may be sampled either way, and when it
        // is taken the beat counts from that fall, half an LO period before the rise.
        if (lo_offset == 0.0) low = low - LO_HALF;
        // the falling-edge sample halves the beat's uncertainty, except at delay 0
        high = (strobe_delay == 5'd0 ? 30.0 : 25.0) + 5.0 * strobe_delay + spacing_slack;
        check(lag >= low && lag <= high, $sformatf("strobe lag %0.2f ns", lag));
        check($realtime - last_code_change >= 150.0, "code settled before strobe");
        if (strobe_count > 0)
            check($realtime - last_strobe > 200.0 - spacing_slack &&
                  $realtime - last_strobe < 200.0 + spacing_slack,
                  $sformatf("strobe spacing %0.2f ns", $realtime - last_strobe));
        last_strobe = $realtime;
        strobe_count = strobe_count + 1;
    end

    always @(negedge strobe) begin
        if (last_strobe >= 0.0) check($realtime - last_strobe >= 25.0, "strobe width");
    end

    function automatic integer expected_code(input real value);
        integer c;
        expected_code = 0;
        for (c = 1; c < 64; c = c + 1)
            if (value > reference(c[5:0], 1'b0)) expected_code = c;
    endfunction

    task automatic search(input real value, input real offset, input logic [4:0] delay,
                          input logic lo_glitch);
        integer code;
        logic   limit;
        real    begin_time;
        start = 1'b0;
        sensor = value;
        lo_offset = offset;
        strobe_delay = delay;
        strobe_count = 0;
        // An unknown LO sample may move one beat by a cycle, and by half a cycle
        // more when it also hides the falling-edge sample of an early beat.
        spacing_slack = lo_glitch ? 15.01 : 0.01;
        repeat (50) @(posedge clk);
        check(done === 1'b0 && round === 1'b1 && strobe === 1'b0, "idle outputs");
        @(posedge clk);
        #1 start = 1'b1;
        begin_time = $realtime;
        if (lo_glitch) begin
            // x on the LO for one clock cycle at a beat edge
            @(posedge strobe);
            #(beat_lo_edge + 199.0 - $realtime);
            @(posedge lo_level);
            lo_blank = 1'b1;
            #10 lo_blank = 1'b0;
        end
        wait (done === 1'b1 || $realtime - begin_time > 3000.0);
        code = expected_code(value);
        limit = (code == 0 && !(value > reference(6'd0, 1'b0))) ||
                (code == 63 && value > reference(6'd63, 1'b1));
        check(done === 1'b1, "done");
        check(t === code[5:0], $sformatf("code %0d, expected %0d", t, code));
        check(at_limit === limit, $sformatf("at_limit %b, expected %b", at_limit, limit));
        check(round === 1'b1, "round high after the search");
        check(strobe_count == 7, $sformatf("%0d strobes", strobe_count));
        check($realtime - begin_time < (lo_glitch ? 1950.0 : 1750.0),
              $sformatf("search time %0.1f ns", $realtime - begin_time));
        repeat (30) @(posedge clk);
        check(done === 1'b1 && t === code[5:0], "result held");
        #1 start = 1'b0;
        // two synchroniser edges, then the gate passes the edge that takes it
        repeat (3) @(posedge clk);
        #1 check(done === 1'b0 && t === code[5:0] && round === 1'b1, "done cleared, code kept");
    endtask

    real values[$] = '{-6.4, -0.3, 0.0, 0.2, 0.7, 1.3, 7.5, 15.9, 16.1, 31.6, 32.4,
                       47.8, 62.2, 62.9, 63.2, 63.7, 64.0, 70.4};
    real offsets[$] = '{5.0, 0.0, 7.3, 2.4, 9.1};

    initial begin
        integer i, j;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;

        for (j = 0; j < offsets.size(); j = j + 1)
            for (i = 0; i < values.size(); i = i + 1)
                search(values[i], offsets[j], 5'd12, 1'b0);

        search(21.4, 5.0, 5'd7, 1'b0);
        search(40.6, 5.0, 5'd2, 1'b0);
        search(3.3, 7.3, 5'd31, 1'b0);
        search(52.2, 5.0, 5'd0, 1'b0);
        search(52.2, 5.0, 5'd1, 1'b0);
        search(44.4, 5.0, 5'd12, 1'b1);
        search(0.2, 0.0, 5'd13, 1'b1);

        // abort restores the reset code
        sensor = 20.0;
        strobe_count = 0;
        @(posedge clk);
        #1 start = 1'b1;
        #700 start = 1'b0;
        repeat (3) @(posedge clk);
        #1 check(t === 6'b100000 && round === 1'b1 && done === 1'b0 && at_limit === 1'b0,
                 "abort restores reset state");
        search(20.4, 5.0, 5'd12, 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
