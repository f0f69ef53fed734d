`timescale 1ns / 1ps

module tb_balance_search_reset;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       lo_clk = 1'bx;
    logic       comp = 1'bx;
    logic [4:0] strobe_delay = 5'bx;
    logic [5:0] t;
    logic       round, strobe, done, at_limit;

    integer passed = 0;
    integer failed = 0;
    integer unknown_outputs = 0;
    logic reset_seen = 1'b0;

    balance_search dut (
        .clk(clk), .rst_n(rst_n), .start(start), .lo_clk(lo_clk), .comp(comp),
        .strobe_delay(strobe_delay), .t(t), .round(round), .strobe(strobe),
        .done(done), .at_limit(at_limit)
    );

    always #5 clk = ~clk;

    // every output sample after the first reset must be known
    always @(negedge rst_n) if (rst_n === 1'b0) reset_seen = 1'b1;
    always @(negedge clk) if (reset_seen && !outputs_known()) unknown_outputs = unknown_outputs + 1;

    task automatic check(input logic condition, input string what);
        if (condition === 1'b1) passed = passed + 1;
        else begin
            failed = failed + 1;
            $display("FAIL %s at %0t: t=%b round=%b strobe=%b done=%b at_limit=%b",
                     what, $time, t, round, strobe, done, at_limit);
        end
    endtask

    function automatic logic outputs_known();
        return (^{t, round, strobe, done, at_limit}) !== 1'bx;
    endfunction

    function automatic logic reset_values();
        return t === 6'b100000 && round === 1'b1 && strobe === 1'b0 &&
               done === 1'b0 && at_limit === 1'b0;
    endfunction

    initial begin
        integer i;

        // reset with every other input unknown and the clock running
        #12 rst_n = 1'b0;
        #1 check(reset_values(), "reset values, asynchronous");
        repeat (3) @(posedge clk);
        #1 check(reset_values(), "reset values, clocked");

        // inputs settle, reset released, idle
        start = 1'b0;
        comp = 1'b0;
        lo_clk = 1'b0;
        strobe_delay = 5'd12;
        #3 rst_n = 1'b1;
        for (i = 0; i < 60; i = i + 1) begin
            @(negedge clk);
            lo_clk = (i % 20) >= 10;
            check(outputs_known() && reset_values(), "idle after reset");
        end

        // a search runs without unknown outputs, then reset mid-search
        start = 1'b1;
        for (i = 0; i < 100; i = i + 1) begin
            @(negedge clk);
            lo_clk = (i % 20) >= 10;
            comp = (i % 7) < 3;
            check(outputs_known(), "known during a search");
        end
        check(round === 1'b0, "round low during a search");
        #2 rst_n = 1'b0;
        #1 check(reset_values(), "reset mid-search");
        #20 rst_n = 1'b1;
        start = 1'b0;
        repeat (5) @(negedge clk) check(outputs_known() && reset_values(), "idle after second reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
