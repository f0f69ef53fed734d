// balance_search for ngspice d_cosim (ivlng): in = {rst_n, start, lo_clk, comp, clk},
// out = {at_limit, done, strobe, round, t[5:0]}, strobe delay from +strobe_delay=N.

`timescale 1ns / 1ps

module balance_search_cosim (
    input  logic [4:0] in,
    output logic [9:0] out
);

    // The synthesised strobe leaves the block this long after its clock edge at
    // the slow corner (strobe_latency_slow_ns of flow/sar_flow.sh, the later of
    // the even and odd launches), on top of the 100 ps that the search deck
    // gives every output of the cosimulation.
    parameter real STROBE_LATENCY_NS = 1.47;

    logic [4:0] strobe_delay;
    logic       strobe;
    integer     delay_arg;

    initial begin
        if (!$value$plusargs("strobe_delay=%d", delay_arg)) delay_arg = 12;
        strobe_delay = delay_arg[4:0];
        $display("balance_search_cosim: strobe_delay = %0d", strobe_delay);
    end

    balance_search search (
        .clk(in[0]),
        .rst_n(in[4]),
        .start(in[3]),
        .lo_clk(in[2]),
        .comp(in[1]),
        .strobe_delay(strobe_delay),
        .t(out[5:0]),
        .round(out[6]),
        .strobe(strobe),
        .done(out[8]),
        .at_limit(out[9])
    );

    assign #(STROBE_LATENCY_NS) out[7] = strobe;

endmodule
