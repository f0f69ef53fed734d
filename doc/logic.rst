Balancing search logic
======================

balance_search (``rtl/balance_search.sv``) runs the successive-approximation
search that balances the bridge. It runs on the drive clock at 100 MHz. The
LO sampled by that clock turns into a 5 MHz square wave, and its rising edge
is the beat, where drive and LO align. For each bit from t5 down, the search
sets the bit, waits one whole beat (200 ns) for the IF to settle, strobes the
comparator ``strobe_delay`` half cycles after the beat, and keeps or clears
the bit by the decision. A last strobe decides ``at_limit``, then ``round`` and
``done`` rise. A search takes about 1.6 us from start.

Ports
-----

==================  =====  ===================================================
Port                Dir    Description
==================  =====  ===================================================
clk                 in     Drive clock, 100 MHz during a search
rst_n               in     Asynchronous reset, active low
start               in     High to run a search. A rising edge starts one and
                           a fall ends it (an abort before ``done``)
lo_clk              in     LO clock, 5 MHz above clk
comp                in     Comparator decision, 1 when the sensor exceeds the
                           reference
strobe_delay[4:0]   in     Strobe position after the beat in half clock
                           cycles (9 in the search benches). Set before start
t[5:0]              out    Trim code, 100000 after reset and after an abort
round               out    Half-step element, low during a search
strobe              out    Comparator clock, a 30 ns pulse for each decision
done                out    High from the end of a search until start falls
at_limit            out    The final residual exceeds half a step at an end of
                           the bank
==================  =====  ===================================================

Synchronisers and reset
-----------------------

lo_clk, comp and start each pass two flip-flops, and the LO also passes a pair
on the falling edge, which resolves the beat to half a cycle. Reset is
asserted at once and released on the second clock edge after ``rst_n``
rises, so every flip-flop leaves reset on the same edge. start used to enter
the state machine directly: if two flip-flops saw different values on one
edge, the search could stay idle with start high or run with the wrong code.
Now only ``start_sync`` reaches the state machine, which keeps its own copy of
it to find the rising edge. The synchronisers add two cycles from start to
the first trial code and three from the fall of start to the fall of done.

Clock gate
----------

Everything apart from the reset and start synchronisers runs on
``search_clk``, the output of the kit's integrated clock gate
(``sg13g2_lgcp_1``). Its enable is

``search_enable = (start_sync != start_seen) || (state != IDLE)``

where ``start_seen`` is the state machine's copy of ``start_sync``. The gate
opens as soon as a change of start has not been taken, stays open for the
whole search, and closes on the edge after the last decision (``done`` rises)
or after an abort has restored the reset code. The edge that takes the fall
of start after a search also passes, so ``done`` can drop. The cell's latch
holds the enable through the high phase, so the enable may come from the
gated registers themselves. The falling-edge registers get the gated clock's
last falling edge, so the strobe's falling-edge copy is low before the clock
stops.

With no search running, a drive clock of 1 or 2 GHz then moves only the four
synchroniser flip-flops, and ``t``, ``round``, ``done`` and ``at_limit`` stay
as they are. ``sar_tb`` checks this at both frequencies and counts the gated
clock's edges, which must stay at zero.

The LO synchronisers stand still while the gate is closed, so their first two
samples after it opens can be stale. The state machine clears the beat's
arming flag while idle and on its first cycle in ARM, so a beat needs a fresh
low sample and then a high one.

Note that an abort during a strobe cuts the pulse short (to half a cycle at
least), and that with ``strobe_delay`` below 3 the output mux can switch on
the same edge as the strobe's register when the beat began in the earlier
half cycle, which can leave a short glitch. The benches use 6 to 13.

Verification
------------

=======================  =================================================
Bench                    What it shows
=======================  =================================================
tb_balance_search        Icarus with a behavioural bridge: codes and
                         at_limit over 18 sensor values and 5 LO offsets,
                         strobe lag and spacing, an LO unknown for one
                         cycle, an abort
tb_balance_search_reset  Icarus: every output known after reset (bench
                         ``sar_reset``)
sar_tb                   Icarus with the real-number model (``tt_r0`` and
                         ``tt_r1`` parameters): prints ``failures = N``
search                   ngspice with the whole chain, the logic
                         cosimulated with the flow's strobe latency
=======================  =================================================

``sar_tb`` (``tests/rtl/sar_tb.sv``) wires balance_search to the model and
keeps a second model with the same parameters and sensor, which it strobes
itself at a fixed code to find where the model balances. It first finds the
sensor at which code 0 and code 63 balance in each range (for example
1.9 fF and 130.8 fF in range 0, 54.8 fF and 313.0 fF in range 1). Then for
each range it runs air, full scale, five points between, and 10 % of the
bank's span beyond each end of the bank. In range 0 the point below the bank
is a negative capacitance, which only the model can take. Each found code
is checked against the model's balance within one step (the model must put
the sensor above the balance of code t - 1 and below that of t + 2), and
``at_limit`` must be set beyond the bank and clear within it. The other cases
are an abort by start, a reset in the middle of a search and a new search
after it, start changing on a clock edge, strobe delays 6, 12 and 13, and the
gated clock at 1 and 2 GHz after ``done``.

Every strobe is checked against the beat. The LO slips against the clock by
0.48 ns each cycle at 100 MHz, so the beat, where an LO rise meets a rising
clock edge, lies 21 times the LO rise's advance before the clock edge that first
samples it high. The strobe must rise between 20 + 5 ``strobe_delay`` and
25 + 5 ``strobe_delay`` ns after that point, 200 ns after the last one, at
least 150 ns after the last code change, and stay high for 25 ns. LO offsets
of 0 (LO edges on falling clock edges) and 5 ns (on rising ones) put the LO
edges on the clock edges at every beat.

With the same benches, three changes to the new logic were each caught by
``sar_tb`` in scratch copies: a single flip-flop on start (24 failures), the
gate enabled by ``start_sync`` alone (103) and the gate enabled by the state
alone (108). Releasing reset after one flip-flop, and dropping the arming
flag's clear after the gate opens, were not caught, because neither changes
what the outputs do in simulation.

``sar_tb`` takes about 2.5 minutes in Icarus, most of it in the model, so
each model takes the drive clock only while the bench needs it. With the
model's ``tt_r0`` and ``tt_r1`` parameter files it made 956 checks with no
failure (``signoff sim signoff/bilharm.toml sar_tb``).

Flow
----

``flow/sar_flow.sh`` (``make sar-flow``, bench ``sar_flow``) runs
balance_search with its clock gate through the kit's OpenROAD flow scripts
for ihp-sg13g2, unchanged, in ``build/flow``. ``flow/config.mk`` sets the
slow and fast corners for repair, a clock-tree fanout of 8, tracks on the
cells' grid, a global-routing adjustment of 0.3, fill without decaps, and
timing repair after the tree against the SDC read again
(``flow/post_cts.tcl``). The script then extracts the routed block with the
flow's rules scaled by 1.11 (slow) and 0.89 (fast), and times it in one
OpenSTA session for each corner with 5 % derates, early and late
(``flow/sar_sta.tcl``). ``bilharm/flow_figures.py`` prints the worst of the
two corners.

``flow/constraint.sdc`` constrains clk at 10 ns. rst_n, start, lo_clk and comp
are asynchronous and each enters a synchroniser, so they get a 5 ns maximum
delay and no hold check. ``strobe_delay`` is static during a search and is a
false path. The outputs get 2 ns of output delay (a maximum of 8 ns from
their edge), counted from the mean clock arrival at the registers.

The figures below come from ``make sar-flow`` on commit fd446e0, which took
3.7 minutes on 2 cores. ``signoff sim signoff/bilharm.toml sar_flow`` printed
the same slack and violations on the commit before it.

=================================  =========  =========
Figure                             Slow       Fast
=================================  =========  =========
Router violations                  0
Setup slack (ns)                   2.290      2.588
Hold slack (ns)                    0.364      0.117
Clock to strobe, even delay (ns)   1.469      0.602
Clock to strobe, odd delay (ns)    1.267      0.529
=================================  =========  =========

The block holds 36 flip-flops, the clock gate and 193 other logic cells
(4385 um2 of cells in 12470 um2 of core).

Strobe latency in the search bench
----------------------------------

The synthesised strobe reaches the IP later than the cosimulated one. At the
slow corner the later of the two launches is 1.47 ns, or 2.6 deg of the 5 MHz
IF, against about 6 deg of room in the strobe phase row. The cosimulated
wrapper (``rtl/balance_search_cosim.sv``) therefore delays ``strobe`` by
``STROBE_LATENCY_NS`` = 1.47, on top of the 100 ps that the search deck gives
every output of the cosimulation.

With that delay and the synchronisers and gate in place,
``signoff sim signoff/bilharm.toml search --corner tt --at range=0`` read a
residual of 1.82 %, a strobe phase error of 1.47 deg and no code shift for
1 uS of loss, and found code 21 in both runs, each with ``done`` high and
``at_limit`` low. comp_zero read 0.196 fF against 0.1 fF, which stands in
``signoff/pending`` with the decision path.

The whole run of 4906e22 ran both search benches at every corner with this
logic. Every search finished, and the worst strobe phase error is 5.6 deg
(5.6 deg with the LO shifted) at ff_cold in range 1, against 2.5 deg before the
latency went in. The bench delays the strobe by the slow corner's 1.47 ns at
every corner, which is 0.87 ns (1.6 deg) later than the fast corner's 0.60 ns,
so ff_cold is read with that much to spare. The worst residual is 2.42 %
(2.45 % with the LO shifted).
