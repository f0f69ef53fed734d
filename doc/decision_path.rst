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
and the first-cut column what the benches print today.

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
     - 1.24
     - 2.48
     - 2.48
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
     - FIRST_CUT_BIAS_R0
     - 0.30
     - FIRST_CUT_BIAS_R1
     - ``search.comp_zero_ff``
   * - Offset of the decision, 3 sigma
     - 0.15
     - FIRST_CUT_OFFSET_R0
     - 0.40
     - FIRST_CUT_OFFSET_R1
     - ``offset.offset_ff`` (30 samples at ss_cold)
   * - Decision noise, 3 sigma
     - 0.15
     - FIRST_CUT_NOISE_R0
     - 0.40
     - FIRST_CUT_NOISE_R1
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
with the LO running. That slope agrees with the search's own ``comp_slope``
(0.408 and 0.418 mV/fF at tt in range 0). The figure is an estimate from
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

What the next plan must meet
----------------------------

- Every term of the table above at its target, at the worst corner, with the
  early bits' noise and offset counted as well as the last bits'.
- An offset cancellation that takes the IF amplifier and the StrongARM alike,
  with no node whose common mode is left to drift over the averaging.
- A filter or weighting whose harmonic rejection is counted with the
  low-pass it replaces or keeps.
- A search bench that still fits the CI at every corner. Long averaging is
  judged on the real-number model with the noise and offsets injected, and
  in the logic's self-checking bench.
- clear, reset and abort cases of the logic in the Icarus benches.
