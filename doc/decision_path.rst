Decision path
=============

The search decides, once per trial code, whether the sensor is above or below
the reference. In the first cut the comparator samples the IF through a
first-order 8.4 MHz RC low-pass at one instant near the capacitive peak. That
decision is exposed to three errors that the residual row cannot see, because
the transient is noiseless and runs without mismatch:

- the IF harmonics that a lossy, dispersive sensor leaves at balance (15, 25
  and 35 MHz), which the low-pass only halves;
- the IF chain's noise over the low-pass's 13 MHz noise bandwidth;
- the untrimmed offsets of the IF amplifier and of the StrongARM latch.

This page gives the residual budget with the figures of the first cut and the
three plans made to close it, each with the review that judged it.

Residual budget
---------------

The residual is the in-phase 5 MHz IF left after the search, referred to
sensor capacitance. The limit is 4 % of the air-to-full-scale step: 2.0 fF in
range 0 and 6.4 fF in range 1. Each term is the worst over the four corners.
Systematic terms add linearly. The two random terms add in power and enter at
3 sigma. The target column is what each term may take for the sum to close,
and the first-cut column what the benches printed in the whole run of commit
285f0c6 (schematic decision path, drawn bridge and mixer, the trim bank's
schematic with the drawn bank's wiring as loads).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 30

   * - Term
     - Range 0 target (fF)
     - Range 0 first cut (fF)
     - Range 1 target (fF)
     - Range 1 first cut (fF)
     - Printed by
   * - Half step after rounding (half of ``coverage.step_ff`` at the wcs
       cap corner)
     - 1.24
     - 1.13
     - 2.48
     - 2.27
     - ``coverage.step_ff``
   * - Half-step tolerance (``cov_half_step`` allows 0.05 step)
     - 0.12
     - 0.09
     - 0.25
     - 0.18
     - ``coverage.half_step_ratio``
   * - Bank DNL at a major carry (limit 0.05 step)
     - 0.12
     - see ``bank_dnl``
     - 0.25
     - see ``bank_dnl``
     - ``coverage.bank_dnl``
   * - Strobe phase error times the sensor's conductance, (G/w) tan(phase)
     - 0.21
     - 0.21
     - 0.68
     - 0.68
     - ``search.strobe_phase_error_deg``
   * - Harmonic bias at balance
     - 0.10
     - 0.32
     - 0.30
     - 0.79
     - ``search.comp_zero_ff``
   * - Offset of the decision, 3 sigma
     - 0.15
     - 97
     - 0.40
     - 126
     - ``offset.offset_ff`` (30 samples at ss_cold)
   * - Decision noise, 3 sigma
     - 0.15
     - 4.4
     - 0.40
     - 5.8
     - ``noise.decision_noise_ff`` times 3
   * - Sum (random terms in power)
     - 2.00
     -
     - 4.53
     -
     -
   * - Limit (4 % of the span)
     - 2.00
     -
     - 6.40
     -
     -

The G/w term uses the ethanol-like sensor at 100 MHz, 1.2 fF in range 0 and
3.8 fF in range 1, through the strobe_phase row's 10 deg. Range 0 is the hard
case, because the half step alone takes 62 % of it and leaves about 0.3 fF for
the three terms of the decision path. The first cut meets the fixed terms, but
its harmonic bias, its noise and its offsets each break range 0 alone. The
residual row itself is met at every corner, because the transient has neither
noise nor mismatch, and the rows ``comp_zero``, ``decision_noise_r0``,
``decision_noise_r1``, ``offset_r0`` and ``offset_r1`` stand in
``signoff/pending`` with these figures.

How the terms are measured
--------------------------

``noise`` takes the .noise total at the comparator's filtered inputs over
10 kHz to 10 GHz, with the LO held in one phase and the mixer's RF side
driven by an ideal source, so the decision's bandwidth is the low-pass's. It
refers that to fF by the change that a known sensor step makes in the 5 MHz
tone at the same nodes, in a transient of the whole chain at a 100 MHz drive
with the LO running. That slope is close to the search's own
``comp_slope``: 0.224 against 0.259 mV/fF at tt in range 0 in the run of
285f0c6 (0.408 against 0.418 before the drawn bank's wiring), the noise
bench's sensor sitting at mid-scale and the search's at balance. The figure is an estimate from
.noise, since ngspice's devices are silent in a transient.

``offset`` holds the clocks, so dp is high and the LO sits in the lop phase,
and bisects a differential current at the mixer's input until the comparator's
decision flips, from a fresh operating point at each of 14 steps. The mixer
input's voltage at the flip, times the held gain to the comparator's filtered
inputs at DC, is the decision's offset there. It is referred to fF by the
bridge's output for 1 fF at 100 MHz (an AC run with the arms excited in
anti-phase) times 2/pi of the held gain at 5 MHz. The noise bench measures
the ratio of the running conversion to that 2/pi figure as 0.95 at tt, so
this referral reads the offset in fF about 5 % low. Each run is one mismatch
sample, and the rows take 3 sigma about the mean of 30 samples at ss_cold.

First plan: a synchronous integrating demodulator
-------------------------------------------------

The first plan replaced the low-pass by a transconductor whose output
current a chopper steered onto two integrating capacitors with a weight of +1
over 126 deg around the positive capacitive peak, -1 around the negative one
and 0 between, for N beats a trial, ahead of the StrongARM. The chopper after
the transconductor was to cancel the IF amplifier's and the pair's offsets,
the 120 deg windows to null the third harmonic, and the N beats to average the
noise.

It was reviewed before it was built (doc/design_review.rst, DR27 to DR37) and
was not built. Two cases break it. The StrongARM's offset had been divided by
the demodulator's gain twice, so early bits decided at one beat still carry
about 0.75 fF sigma. Nothing held the integrating capacitors' common mode
over N beats, and chopper charge and load mismatch move it by hundreds of mV.
The review also showed that the integrator leaks through its loads, so a DC
offset does not cancel over a beat, that the windows were timed 25 to 36 deg
late once the low-pass is gone, that removing the low-pass raises the 25 and
35 MHz terms more than the windows reject them, and that the search bench
would need 27 CPU minutes a run at one beat a trial.

Second plan: a split-window integrating demodulator
---------------------------------------------------

This plan answers DR27 to DR37. It was reviewed before it was built
(doc/design_review.rst, DR38 to DR47) and is not built. The blocker is its
common-mode loop, which holds only the average of the four integrating
capacitors, so pairs A and B end a beat at different common modes and the
two-pair StrongARM turns the IF amplifier's offset into about 21 fF a pass in
range 0. The review also found the StrongARM's offset three times the figure
below, a window phase that no single delay holds within 10 deg over the LO's
start phase, and a search bench twice as long. The next plan starts from this
one with those cases fixed. Its figures come from study decks of
the demodulator's transistors, of the IF chain's .noise and of three
whole-chain transients, which are not kept in the repository; the cell's own
benches will print them again once it is built.

The decision integrates the IF over two windows of each beat, one around the
positive capacitive peak and one around the negative peak, each on its own
pair of capacitors, and the latch compares the two results. The difference of
the two windows is a matched filter for the 5 MHz tone. It rejects every
current that is the same in both windows, which covers the IF amplifier's
offset, the transconductor's own offset and its load mismatch. Each beat gives
one vote, a trial takes the majority of N votes, and the whole search runs
twice, the second time with the windows half a beat later. The second pass
sees the signal inverted and every offset after the mixer unchanged, so the sum
of the two codes cancels what the first stage left, including the latch's
offset.

::

   ifp/ifn -> RC low-pass (kept) -> NMOS pair, cascodes, PMOS loads -> pos: pair A (2 x 2 pF)
                                                                     -> neg: pair B (2 x 2 pF)
                                                                     -> neither: dump to vclr
   A - B -> StrongARM with two input pairs -> SR latch -> comp
   clear resets A and B to vclr every beat; a CM loop sets the loads from the caps' common mode

The first cut's RC low-pass stays ahead of the transconductor. It keeps the
first cut's load on ifp and ifn, so the IF amplifier's stability rows are not
touched, and its lag is already part of the timing. Without it the 15, 25 and
35 MHz terms rise against 5 MHz and the windows would open before the beat is
registered.

Windows of 14 half cycles (126 deg) are used. With the RC ahead, the decision's
response to 15, 25 and 35 MHz is 0.034, 0.056 and 0.041 of its response to
5 MHz on the transistor prototype at tt, as the window and the RC predict
(0.033, 0.059 and 0.043). A 13-half-cycle window (117 deg) nulls 15 MHz better
but passes more 25 MHz, and left a larger bias with the ethanol-like sensor
(0.025 to 0.129 fF with the window centred on the peak, against 0.008 to
0.035 fF).

Cells
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Cell
     - Ports
     - What it does
   * - demodulator (new)
     - inp inn pos neg clear outap outan outbp outbn vdd vss
     - RC low-pass, transconductor, steering, the four integrating
       capacitors, their common-mode loop and its bias
   * - comparator
     - ap an bp bn clk out vdd vss
     - StrongARM with two input pairs, pair A straight and pair B crossed,
       and the SR latch. Its input low-pass moves into the demodulator
   * - bilharm
     - adds pos, neg, clear
     - Each new input enters through a kit buffer in every bench

Sizes come from a transistor prototype of the demodulator run at the four
corners (figures below).

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Element
     - Size
     - Reason
   * - RC low-pass
     - rppd 0.5 um x 46 um (23.6 kohm), cap_cmim about 0.7 pF
     - 8.4 MHz as in the first cut, with the pair's gate counted in
   * - Input pair
     - sg13_lv_nmos 40 um / 0.5 um, 8 fingers, about 20 uA a side
     - Near weak inversion for gm per current
   * - Cascodes
     - NMOS 8 um / 0.13 um at 0.75 vdd, PMOS 8 um / 0.13 um at 0.45 vdd
     - The current must not follow the capacitor voltage, or the two
       windows differ
   * - Loads
     - sg13_lv_pmos 8 um / 2 um, gate from the common-mode loop
     - 2 um / 2 um ran out of headroom at tt
   * - Steering
     - Transmission gates, NMOS 2 um and PMOS 4 um
     - The drains sit near 0.6 vdd
   * - Integrating capacitors
     - 4 x cap_cmim 36 um x 36 um (about 2 pF)
     -
   * - Clear
     - Transmission gates, NMOS 8 um and PMOS 16 um, to vclr and across
       each pair
     - 2 um / 4 um gates left up to 30 mV between the capacitors after
       20 ns at ss_cold
   * - vclr
     - rppd divider at 0.6 vdd (0.5 um x 10 um and 15 um) with
       cap_cmim 80 um x 80 um
     - Holds while four 2 pF capacitors are cleared onto it
   * - Common-mode loop
     - Four cap_cmim 8 um x 8 um onto a sense node cleared with the
       capacitors, NMOS pair 4 um / 0.5 um, PMOS mirror, cap_cmim
       30 um x 30 um on the load gate
     - Slow enough that the loads carry the same current in both windows
   * - Bias
     - Constant-gm cell like the IF amplifier's, with its own start-up
     -
   * - StrongARM input pairs
     - 2 x sg13_lv_nmos 16 um / 0.5 um
     - About 2.8 mV of offset sigma from the kit's 3.9 mV um

The prototype draws 190 to 310 uA over the corners, 120 uA of it in the two
dividers, so the budget line is 0.4 mW.

Operation
~~~~~~~~~

balance_search times everything from the registered beat in half clock cycles
(5 ns at 100 MHz), with d = window_delay and a beat of 40 half cycles. The
drive and LO repeat every 20 drive cycles, so the counter runs free once the
first beat is registered.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Signal
     - Half cycles after the beat
     - Purpose
   * - pos
     - d to d + 14
     - Pair A integrates around the positive peak
   * - neg
     - d + 20 to d + 34
     - Pair B integrates around the negative peak
   * - strobe
     - d + 34 to d + 36
     - The latch compares A with B
   * - clear
     - d + 36 to d + 40, and from reset until the first window
     - A, B and the sense node return to vclr

At tt the capacitive peak behind the RC sits 47 ns after the registered beat,
so d is 2 or 3 and is set from simulation as the strobe was. In the second
pass d becomes d + 20 modulo 40 and comp is inverted. A trial sets the code,
lets one whole beat pass for settling, then counts N votes. After a code change
the RC output is within 1 % of its new state after 60 ns and falls with a
22 ns time constant, so the first counted window, which opens 190 ns after the
change, sees under 1e-4 of it. A trial takes N + 1 beats and a pass takes
7 (N + 1) beats plus the arming beat.

The final code comes from the sum S of the two passes' codes: t is (S + 1)
divided by 2, rounded down, and round is the inverse of the lowest bit of S.
Each pass truncates, so the final level lies within half a step of the sensor
whatever the offset, as long as neither pass reaches an end of the bank.
at_limit rises when either pass ends beyond half a step at an end.

.. list-table::
   :header-rows: 1
   :widths: 24 18 58

   * - Setting
     - Reset value
     - Meaning
   * - window_delay[5:0]
     - from simulation
     - Half cycles from the registered beat to the start of pos
   * - votes[4:0]
     - 31
     - N, odd, votes a trial (1 in the CI benches)
   * - two_pass
     - 1
     - 0 runs one pass, which ends as the first cut does (round high)
   * - second_pass
     - 0
     - Runs the single pass half a beat later (search_shifted)

The logic adds a 40-state half-cycle counter, falling-edge copies of pos, neg
and clear as it has for strobe, a vote counter and tally of 5 bits each, a pass
bit, a 6-bit register for the first pass and a 7-bit adder.

Figures
~~~~~~~

Transconductor prototype (steering, four capacitors, common-mode loop and
bias), driven through the RC by a 5 MHz tone with a DC offset, read on the
ninth beat:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - A - B per mV of 5 MHz IF (mV)
     - 11.1
     - 6.6
     - 6.5
     - 17.1
   * - A - B for 10 mV of IF offset (mV)
     - -0.36
     - -0.38
     - +0.17
     - +0.45
   * - A - B for 30 mV of IF offset (mV)
     - -1.81
     - +0.19
     - +0.28
     - +1.40
   * - Larger of the two, referred to the IF (mV per mV)
     - 0.0054
     - 0.0058
     - 0.0026
     - 0.0027
   * - vclr (V)
     - 0.72
     - 0.65
     - 0.65
     - 0.79

A single pair of capacitors with a chopper, the first plan's scheme, left 0.09
to 0.15 mV per mV of IF offset on the same prototype, because the second
window starts from the capacitors that the offset has already pulled apart.

Decision noise a vote, from the IF chain's .noise behind the RC weighted by the
two windows, with 12 nV/rtHz of transconductor noise added (.noise of the
transconductor with its outputs held gives 11.6 nV/rtHz at tt), referred through
the response that a known step gives in whole-chain transients (estimates from
.noise):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt, range 0
     - ss_cold, range 0
     - ss_hot, range 0
   * - One vote (fF rms)
     - 0.349
     - 0.358
     - 0.364
   * - First cut, one strobe (fF rms)
     - 0.726
     - 0.696
     - 0.711

Range 1 reads 0.481 fF a vote at ss_cold. The budget takes 0.38 fF in range 0
and 0.60 fF in range 1, which covers a StrongARM noise of 0.3 mV rms over at
least 2 mV/fF and the lower slope of range 1 at ff_cold (0.24 mV/fF in the
first cut). A majority of N votes has sigma(vote) sqrt(pi / 2N), and the two
passes divide it by sqrt(2) again.

Residual budget at the worst corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Systematic terms add, random terms enter at 3 sigma. N = 31.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 42

   * - Term
     - Range 0 (fF)
     - Range 1 (fF)
     - Source
   * - Half step after rounding
     - 1.24
     - 2.48
     - ``coverage.step_ff`` times 0.5 at wcs
   * - Bank DNL (0.05 step)
     - 0.12
     - 0.25
     - ``coverage.bank_dnl``
   * - Half-step tolerance (0.05 step)
     - 0.12
     - 0.25
     - ``coverage.half_step_ratio``
   * - Window phase error times the conductance, (G/w) tan 10 deg
     - 0.21
     - 0.68
     - G/w 1.2 and 3.8 fF. The quadrature measured at the demodulator's
       input is 0.78 to 0.86 fF and 2.74 fF, which would give 0.15 and 0.48
   * - Harmonic bias of the windows
     - 0.06
     - 0.15
     - Whole-chain transients with the ethanol-like sensor: at most 0.053 and
       0.136 fF with the window centre anywhere within 9 deg of the peak
   * - Offset left after the two passes
     - 0.03
     - 0.05
     - Even-harmonic share of the response (at most 0.0066) times a pass's
       offset (3 sigma 4 and 5 fF), and drift between passes
   * - Decision noise, 3 sigma
     - 0.18
     - 0.29
     - 0.38 and 0.60 fF a vote, sqrt(pi / 4N)
   * - Sum
     - 1.96
     - 4.15
     -
   * - Limit (4 % of the span)
     - 2.00
     - 6.40
     -

The noise line was checked by a Monte Carlo of the two-pass search on an
ideal 2.48 fF bank, with 0.38 fF of noise a vote, N = 31 and a pass offset of
exactly one step, which is the worst case for the quantisation. Over 20,000
sensor values the largest residual was 1.42 fF, against 1.24 + 0.18 fF. Other
offsets do better than half a step, because the two passes then straddle the
sensor, but the budget does not count on that.

Range 0 closes with 0.04 fF to spare, and only with N of about 25 or more.
With N = 21 the noise term is 0.22 fF and the sum is 2.00 fF. Range 1 has 2.2 fF
to spare and could use N = 9.

A pass's own offset must stay inside the bank's reach beyond each end. It is
the StrongARM's offset over the demodulator's gain, about 1.0 fF sigma in
range 0 and 1.3 fF in range 1 at the slow corners, plus 0.16 and 0.22 fF from
the IF amplifier's offset. Three sigma of it, 4 fF in range 1, adds in power to
the 6 fF that ``cov_full_margin`` keeps for the bridge's mismatch, so the top of
range 1 needs about 7.2 fF of reach at ff_cold.

Time
~~~~

With N = 31 a trial takes 32 beats (6.4 us), a pass 45 us and the search
90 us at a 100 MHz drive. The CI benches run one pass with one vote: an arming
beat and 7 trials of 2 beats, 3.0 us a segment. ``search`` runs the first
pass and ``search_shifted`` the second (second_pass = 1), so both window
positions are on transistors at every corner. Two segments of about 3.6 us
against 4.3 us of simulated time now, with the new cell and four more control
edges a beat, put a search run at about twice its present CPU time. Long
averaging and the two-pass sum are judged in sar_tb and in the model-level
search with injected noise and offset.

Rows that judge it
------------------

- ``window_phase`` (replaces ``strobe_phase``): centre of the pos window
  against the 5 MHz capacitive peak at the demodulator's input, both LO start
  phases, every corner, at most 10 deg.
- ``decision_zero`` (replaces ``comp_zero``): A - B before the strobe with the
  bridge balanced, divided by the change per fF that the known step makes in
  A - B, less the residual. Both are the decision itself, so the response's
  own harmonics are counted. At most 0.27 fF in range 0 and 0.83 fF in range 1
  (the phase and harmonic lines together). ``comp_zero`` already refers the
  comparator's input by the step's whole change at the strobe, which at tt in
  range 0 reads 0.24 fF, where the 5 MHz slope alone had read 0.064 fF.
- ``decision_slope`` (replaces ``comp_slope``): A - B per fF at the strobe,
  at least 2 mV/fF, so that the StrongARM's offset and noise stay within the
  budget.
- ``decision_noise_r0`` and ``decision_noise_r1``: the IF chain's .noise
  behind the RC weighted by the two windows, plus the transconductor's own
  (.noise with pos held), over ``decision_slope``, times sqrt(pi / 4N) for the
  reset value of votes. At most 0.065 fF and 0.10 fF, every corner. An
  estimate from .noise.
- ``offset_pass_r0`` and ``offset_pass_r1``: one pass's decision offset from
  the offset bench, 30 fixed-seed samples at ss_cold, 3 sigma, at most 4 fF and
  5 fF (the reach it uses).
- ``offset_r0`` and ``offset_r1``: the same bench run at d and at d + 20, half
  the sum of the two flip points, 3 sigma, at most 0.03 fF and 0.05 fF.
- ``demod_cm``: the common-mode loop senses through capacitors that are
  cleared every beat, so it has no operating point to take a loop gain at
  with clear low. It is judged in transient instead: the capacitors' common
  mode at each strobe for 20 beats after the supply ramps of ``startup``, which
  must come within 30 mV of vclr by the fifth beat and stay there, every
  corner. The prototype reads 0.631 V against 0.645 V at ss_cold and 0.774 V
  against 0.788 V at ff_cold from the fifth beat on. The bias is added to
  ``startup``.
- ``decision_settle``: the search bench prints A - B on the first counted
  beat after each code change against the same code's later beats, at most
  1e-3 of the change.
- ``ci_time`` keeps the search bench's CPU minutes in view.

Until a plan is reviewed and built, the rows of the first cut keep the
limits of the first budget table.

Third plan: the split window with a sampled input and a replica bias
----------------------------------------------------------------------

This plan was reviewed before it was built (doc/design_review.rst, DR48 to
DR52) and is not built. The review found no blocker and four major faults.
Its vote noise came from the second plan's chain, before the drawn bank's
wiring cut the bridge's output per fF by about 40 %; on the present chain the
range 0 sum is 2.07 fF against 2.00 at 51 votes and still 2.04 fF at 63. At
ss_hot no bias keeps the tail, the pair and the cascode in saturation
together. No bench yet measures the offset rows once the input is coupled,
and the search benches would take the whole CI's time. The rows stay pending
after these three plans, with the figures of the first cut, until the rest of
the specification is built.

This plan answers DR38 to DR47. It keeps the second plan's decision: the RC
ahead, windows of 14 half cycles around each capacitive peak on pairs A and
B of 2 pF capacitors, the transconductor's pair and NMOS cascodes, a majority
of N votes a trial and two passes half a beat apart whose codes are summed. It
changes how the transconductor is biased, couples its input through
capacitors that are set during clear, moves the strobe by half a cycle,
resizes the StrongARM, registers the beat to half a drive cycle and raises N.
The figures come from study decks of the demodulator and the latch at the
four locked corners, run with the kit's corner and mismatch libraries. The
decks are not kept in the repository; the cell's own benches will print the
figures again once it is built.

Demodulator
~~~~~~~~~~~

The common-mode loop is gone. The PMOS loads take their gate from a replica of
one side at half its current, whose cascoded drain is tied to the load gate. The
gate is a DC node that nothing in the beat moves, so pairs A and B integrate the
same common-mode current and end their windows at the same common mode. The
pair's gates are coupled through capacitors and set to vdd/2 during clear, so
the IF amplifier's offset and the pair's own never reach the capacitors. What
the RC output holds when clear ends is the same for both windows and drops out
of A - B, and so does the switch's sampled noise.

.. list-table::
   :header-rows: 1
   :widths: 26 36 38

   * - Element
     - Size
     - Reason
   * - RC low-pass
     - rppd 0.5 um x 46 um, cap_cmim 23 um x 23 um (unchanged)
     - 8.4 MHz, as in the first cut
   * - Input coupling (new)
     - cap_cmim 28 um x 28 um a side, transmission gate (2 um / 4 um) to
       vmid during clear
     - Removes the IF offset (DR44, DR38). About 1.2 pF against the pair's
       70 fF of gate, so the signal loses about 5 %
   * - Input pair, NMOS cascodes
     - 40 um / 0.5 um ng 8, 8 um / 0.13 um at 0.75 vdd (unchanged)
     -
   * - Tail
     - sg13_lv_nmos 8 um / 4 um ng 4 (was 2 um / 1 um)
     - Same W/L. Larger area, with the replica's 2 um finger the same shape
   * - PMOS cascodes
     - removed
     - At 0.45 vdd they put the loads in triode (-0.10 V margin at tt,
       -0.27 V at ss_cold), and the replica no longer matched
   * - Loads
     - sg13_lv_pmos 8 um / 2 um ng 2, gate pgate
     - 4 um fingers, as the replica's
   * - Replica (new)
     - tail 2 um / 4 um, input 20 um / 0.5 um ng 4 at vmid, cascode
       4 um / 0.13 um, load 4 um / 2 um with its drain on pgate;
       cap_cmim 10 um x 10 um from pgate to vdd
     - Half of one side, same finger shapes. A quarter-size replica with a
       single 1 um tail finger left 78 mV of drift a window at tt
   * - vclr and vmid
     - rppd 0.5 um x 10 um, 2.5 um, 12.5 um; cap_cmim 80 um x 80 um on vclr
     - 0.6 vdd and 0.5 vdd from one divider
   * - Steering, clear, capacitors
     - unchanged (2 um / 4 um, 8 um / 16 um, 4 x cap_cmim 36 um x 36 um)
     -
   * - Common-mode loop (sense capacitors, error amplifier, 30 um x 30 um
       capacitor)
     - removed
     -

The strobe moves from d + 34 to d + 35 (one half cycle wide, the latch decides
in under 1.9 ns at ss_cold). With the strobe on the same edge as the end of neg,
pair B lost the last 0.1 ns of its window, which left 0.88 mV of A - B for 37 mV
of IF offset at tt.

The demodulator with its latch draws 0.19 mA at ss_cold, 0.26 mA at tt and
0.30 mA at ff_cold, about 0.12 mA of it at tt in the two dividers.

StrongARM with two input pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Element
     - Size
     - Reason
   * - Input pairs (4 devices, one common source)
     - sg13_lv_nmos 112 um / 0.5 um ng 16
     - 0.52 mV of Vt sigma each
   * - Clocked tail
     - sg13_lv_nmos 4 um / 0.13 um ng 1 (was 16 um ng 4)
     - A weak tail runs the inputs at low current density, so the
       integration gain is high and the latch devices' offsets are divided
       by more
   * - Cross-coupled NMOS
     - 8 um / 1 um ng 2
     -
   * - Cross-coupled PMOS
     - 8 um / 0.5 um ng 2
     -
   * - Precharge
     - 4 x sg13_lv_pmos 1 um / 0.13 um, and one on the common source
     - The common-source reset raises kickback about four times and showed
       no measured benefit, so it should go (not yet run without it)
   * - Output inverters
     - 0.5 um / 0.75 um on each side
     - Equal loads

Figures
~~~~~~~

Common mode and flip point (DR38, DR39). Each deck holds nine copies of the
demodulator and a transistor StrongARM (the first sizing below, not the
proposed one) on the same controls, from a 1 us supply ramp. The flip point is the in-phase 5 MHz IF
that brings the latch's drain difference, read when the drains' mean has fallen
by 0.2 V, back to that of the copy without offset. It is calibrated by a copy
with the same offset and 1 mV of tone. dCM is CM(A) - CM(B) at the strobe.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Proposed cell (``beatsz_*``, ``beatsz20_*``)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Beats run
     - 20
     - 40
     - 20
     - 20
   * - A - B per mV of IF (mV)
     - 13.4
     - 10.2
     - 8.0
     - 19.4
   * - CM at the strobe less vclr, beat 0 / settled (mV)
     - -2.1 / -2.9
     - -3.7 / -3.7
     - -7.2 / -7.9
     - +2.1 / +1.0
   * - dCM, any offset (mV)
     - -0.15
     - -0.31
     - -0.66
     - -0.07
   * - A - B, +-15 and +-37 mV of offset (uV)
     - 0
     - 1
     - 0
     - 1
   * - Flip point, +-15 and +-37 mV (uV of IF)
     - 0.0
     - 0.0
     - 0.0
     - 0.0

.. list-table::
   :header-rows: 1
   :widths: 38 20 20

   * - Replica bias without input coupling, PMOS cascodes kept
       (``beats_*``, 40 beats)
     - tt
     - ss_cold
   * - CM at the strobe less vclr, settled (mV)
     - -15.5
     - -69.4 (fails 30 mV)
   * - dCM at 15 / 37 mV of offset (mV)
     - -0.39 / -0.41
     - -1.90 / -2.12
   * - A - B at 15 / 37 mV (mV)
     - -0.005 / -0.016
     - -0.35 / -0.82
   * - Flip point, ideal latch, 15 / 37 mV (uV of IF)
     - 0.4 / 1.3
     - 36 / 98
   * - Flip point, two-pair StrongARM, 15 / 37 mV (uV of IF)
     - 38 / 70
     - 200 / 426

The second table is the fix the review asked for on its own. It holds the load
gate through the beat, and at tt it cuts A - B for 37 mV to 16 uV. The
two-pair latch still weights dCM by about two against A - B once the offset has
steered both pairs, so 0.4 mV of dCM becomes 70 uV of IF, and at ss_cold, where
the loads are in triode and the common mode drifts 69 mV a window, 426 uV
(roughly 1.6 fF a pass in range 0). The dCM most likely comes from the clear,
since it grows with the drift: the drift is dumped into
vclr, which recovers before pair B's window opens but not before pair A's, and
the transconductor's output nodes then share a different voltage into each pair.
Coupling the input removes what the latch would weight, so the proposed cell
reads no flip at any corner, with dCM still 0.07 to 0.66 mV.

The common mode at the strobe is within 8 mV of vclr from the first beat at
every corner, and moves by under 2 mV from beat to beat without reversing
(ss_cold: -3.7, -1.7, -1.7, -2.1, -2.6, -3.0 mV, then -3.7 from beat 11).

Latch offset (DR40), 30 samples at ss_cold, mos_ss_mismatch with
``.options seed=7``, every device of the latch varied. A - B ramps by 0.3 mV a
strobe, and the decision is read at the end of each strobe. The second column
repeats the ramp with both pairs at 0.25 V, as the IF offset left them before
input coupling.

.. list-table::
   :header-rows: 1
   :widths: 14 36 14 14 22

   * - Sizing
     - Inputs / cross N / cross P / tail
     - Sigma, A = B = 0 (mV)
     - Sigma, A = B = 0.25 V (mV)
     - Deck
   * - 1
     - 56/0.5, 4/0.5, 4/0.5, 16/0.13 ng 4
     - not valid
     -
     - ``latch_mc_ss_cold``
   * - 2
     - 56/0.5, 8/1, 8/0.5, 16/0.13 ng 4
     - 3.09 (mean +0.50)
     - 4.90
     - ``latch_mc2_ss_cold``
   * - 3 (proposed)
     - 112/0.5, 8/1, 8/0.5, 4/0.13 ng 1
     - 1.07 (mean +0.14)
     - 1.77
     - ``latch_mc3_ss_cold``

Sizing 1 was read from the first rising output edge, which output glitches
near the threshold bias (mean -5.6 mV, sigma 3.1 mV), so it is discarded.
Sizing 2 shows that the latch devices, not the inputs, set the offset while the
tail runs the inputs hard: the input devices alone would give 1.5 mV. Sizing 3
changes the input width and the tail together, so the share of each is not
known. Its cost: 224 um2 of input gate, about 250 fF on each integrating
capacitor (12 %), 17 to 24 fC drawn from the clock at its rising edge (15 to
18 fF), and a common-mode kick of 81 to 139 mV on held 2 pF capacitors during
the strobe (``latch_noise_*``). By estimate most of that kick comes from the
common-source reset, since the source then falls from the supply rather than
from about 0.25 V. The input devices' capacitance mismatch (2 nm of L) on that
kick would add roughly 0.9 mV sigma, which the ideal-source ramp does not see,
so the latch on its capacitors is estimated at about 1.4 mV.

Transconductor swing (DR44): 37 mV of IF offset and a 20 mV tone in phase with
window A. Smallest Vds - Vdsat (PSP vsat) over the last ten beats.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Tail
     - +0.025
     - -0.032
     - -0.078
     - +0.120
   * - Input pair
     - -0.013
     - -0.012
     - -0.061
     - +0.033
   * - NMOS cascodes
     - +0.084
     - +0.188
     - +0.130
     - +0.025
   * - Loads
     - +0.113
     - +0.163
     - +0.098
     - +0.122

ff_cold holds every device in saturation, the smallest margin being the NMOS
cascode at 25 mV at the end of window B. At the slow corners the tail and the
pair sit at or just inside triode at rest, not because of the swing: the tail
node is 0.18 V at ss_cold and 0.24 V at ss_hot. Before input coupling the same
case put the NMOS cascode, the pair and the loads in triode at tt and ss_cold.
The gates' DC level is now free, so raising it with vkn, or a cascode bias that
follows the devices, should restore the margin. That is not run.

Latch noise (DR45), an estimate from .noise of the input stage held in
evaluation (tail on, drains held 0.2 V below the supply), over the noise
bandwidth 1/(2T) of the integration time T, from the strobe to the drains'
mean falling by the cross-coupled NMOS threshold (``latch_noise_*``):

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Density referred to A - B (nV/rtHz)
     - 3.3
     - 3.3
     - 4.6
     - 2.4
   * - T (ps)
     - 272
     - 462
     - 434
     - 187
   * - Noise referred to A - B (uV rms)
     - 140
     - 108
     - 155
     - 126

At the 2 mV/fF floor that is at most 0.078 fF a vote, and at ss_hot in range 0
the vote noise becomes sqrt(0.364^2 + 0.078^2) = 0.372 fF, against 0.394 fF
with the review's 0.3 mV.

Logic and timing
~~~~~~~~~~~~~~~~

**Beat to half a drive cycle (DR41).** This part is built. balance_search
samples the inverted LO on the falling clock edge as well, which continues the
beat at twice the rate, and times everything half a cycle earlier when the
beat had already begun at the falling edge. The registration error now spans
9 deg of the beat in place of 18 deg. The first cut's strobe, timed this way,
read at most 3.8 deg from the capacitive peak at every corner and range, at
both LO start phases of the benches (``search`` and ``search_shifted`` in the
whole run of commit 18b770e). Over an arbitrary LO start phase the error moves within
the 9 deg span, so with the window delay centred on that span the window
phase stays within about 4.5 deg plus the corners' spread of about 3.5 deg,
8 deg in all. The budget keeps the 10 deg of the phase row.

**Votes (DR46, DR47).** votes[5:0] resets to 51 and is forced odd and at least
one (the logic uses votes | 1). With 51 votes and two passes the noise divides
by sqrt(pi / 4N) = 0.124, which brings the decision-noise rows under their
first-budget limits of 0.05 fF in range 0 and 0.13 fF in range 1 (table
below). A trial takes 52 beats (10.4 us) and a search of two passes about
150 us at a 100 MHz drive.

**Benches (DR42, DR43).** Both window positions run on transistors at every
corner in CI, one pass each with one vote: ``search`` runs the first pass and
``search_shifted`` the second (second_pass = 1, the LO half a drive cycle
later). The shipped setting of two passes is run on transistors by a recorded
make target, ``make search-two-pass``: both passes in one transient with three
votes, at ss_cold and ff_cold in both ranges, with the LO start stepped over a
whole drive cycle in four points. Its results, failures too, go in
doc/design_notes.rst. Long averaging at 51 votes with noise and offsets is
judged in the model-level search (noise_search). The demodulator adds about
60 devices and four control edges a beat to the search benches, against the
bank's 660, so their CPU time is estimated at about 1.3 times the present
runs. The CI's time stays pending until it is measured.

Residual budget of the third plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Systematic terms add, random terms enter at 3 sigma in power. N = 51. The
decision's noise and offset in fF use the floor of 2 mV of A - B per fF
(``decision_slope``); the vote noise figures are those of the second plan's
.noise study (0.364 fF a vote at ss_hot in range 0, 0.481 fF at ss_cold in
range 1) with the latch's noise added in power.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 42

   * - Term
     - Range 0 (fF)
     - Range 1 (fF)
     - Source
   * - Half step after rounding
     - 1.24
     - 2.48
     - ``coverage.step_ff`` times 0.5 at wcs
   * - Half-step tolerance (0.05 step)
     - 0.12
     - 0.25
     - ``coverage.half_step_ratio``
   * - Bank DNL (0.05 step)
     - 0.12
     - 0.25
     - ``coverage.bank_dnl``
   * - Window phase error times the conductance, (G/w) tan 10 deg
     - 0.21
     - 0.68
     - ``window_phase``
   * - Harmonic bias of the windows
     - 0.06
     - 0.15
     - second plan's whole-chain transients
   * - Offset left after two passes
     - 0.01
     - 0.01
     - even-harmonic share (at most 0.0066) times a pass's offset, 3 sigma
       2.1 fF from the latch's 1.4 mV
   * - Decision noise, 3 sigma
     - 0.14
     - 0.18
     - 0.372 and 0.487 fF a vote times 0.124
   * - Sum
     - 1.89
     - 3.99
     -
   * - Limit (4 % of the span)
     - 2.00
     - 6.40
     -

A pass's own offset, the latch's 1.4 mV over 2 mV/fF, is 2.1 fF at 3 sigma,
inside the bank's reach beyond either end once the bridge's mismatch is
counted.

Rows that judge it
~~~~~~~~~~~~~~~~~~

The rows are the second plan's, with these changes.

- ``decision_zero`` replaces ``comp_zero`` and counts the window phase and the
  harmonics together, because A - B at balance holds both. Its limit is the
  sum of those two lines of the budget, 0.27 fF in range 0 and 0.83 fF in
  range 1. This is looser than comp_zero's 0.1 fF only because comp_zero
  judged the harmonics alone while ``strobe_phase`` judged the phase; the
  budget lines are unchanged, and ``window_phase`` still holds the phase to
  10 deg.
- ``decision_noise_r0`` and ``decision_noise_r1`` keep 0.05 and 0.13 fF and
  add the latch's noise.
- ``offset_pass_r0`` and ``offset_pass_r1``: one pass's offset, 30 samples at
  ss_cold, 3 sigma, at most 4 and 5 fF. ``offset_r0`` and ``offset_r1`` (the
  two passes) keep 0.15 and 0.4 fF.
- ``demod_cm``: with no loop, the row holds the capacitors' common mode at
  each strobe within 30 mV of vclr from the fifth beat after the supply ramps
  of ``startup``, and its change from beat to beat under 5 mV, every corner.
- ``demod_headroom``: the transconductor's smallest Vds - Vdsat with 37 mV of
  IF offset and a 20 mV tone, at least 0 V, every corner.

Open before building
~~~~~~~~~~~~~~~~~~~~

- The tail and the pair sit at or just inside triode at the slow corners
  (``demod_headroom`` fails at ss_cold and ss_hot). The pair's gate level,
  which the coupling leaves free, is to be raised with the cascode's bias.
  Not run.
- The latch's offset was taken on ideal sources. Kickback through its input
  capacitance mismatch is estimated at 0.9 mV more; the common-source reset
  is to be removed and the offset run again on the 2 pF capacitors.
- A mismatch run of the demodulator (the replica's spread of the common mode,
  estimated at 7 mV a window) and the 20 us supply ramp were not run.

