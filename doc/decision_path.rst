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

This page gives the residual budget with the figures of the first cut, the
first plan to close it and why it was not built, and what the next plan must
meet.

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

Until this plan is reviewed and built, the rows of the first cut keep the
limits of the first budget table.
