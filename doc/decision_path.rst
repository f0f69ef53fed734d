Decision path
=============

The search decides, once per trial code, whether the sensor is above or below
the reference. In the first cut the comparator samples the IF through a
first-order 8.4 MHz RC low-pass at one instant near the capacitive peak. That
decision is exposed to three errors that the residual row cannot see, because
the transient is noiseless and runs without mismatch:

- the IF harmonics that a lossy, dispersive sensor leaves at balance (15, 25
  and 35 MHz), which the low-pass only halves (comp_zero, 0.8 to 1.1 fF in
  range 1 at ss_cold);
- the IF chain's noise, about 0.27 mV rms at the filtered comparator inputs
  against 0.24 to 0.48 mV/fF of slope, so 0.6 to 1.1 fF rms a decision;
- the untrimmed offsets of the IF amplifier (about 1 to 3 mV at its output)
  and of the StrongARM latch (several mV), each worth several fF.

This page gives the residual budget, then the decision path that is planned to
close it. The plan replaces the comparator's low-pass by a synchronous
integrating demodulator. It is a change to the architecture and is reviewed
before it is built (doc/design_review.rst).

Residual budget
---------------

The residual is the in-phase 5 MHz IF left after the search, referred to
sensor capacitance. The limit is 4 % of the air-to-full-scale step: 2.0 fF in
range 0 and 6.4 fF in range 1. The terms below are worst case over the four
corners. Systematic terms add linearly, and the two random terms add in power
and enter at 3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Term
     - Range 0 (fF)
     - Range 1 (fF)
     - Printed by
   * - Half step after rounding (0.5 step at the wcs cap corner)
     - 1.24
     - 2.48
     - ``coverage.step_ff`` times 0.5
   * - Bank DNL at a major carry (limit 0.05 step)
     - 0.12
     - 0.25
     - ``coverage.bank_dnl``
   * - Window phase error times the sensor's conductance, (G/w) tan(10 deg)
     - 0.21
     - 0.68
     - ``search.strobe_phase_error_deg``
   * - Harmonic bias at balance
     - 0.10
     - 0.30
     - ``search.comp_zero_ff``
   * - Offset after cancellation, 3 sigma
     - 0.15
     - 0.40
     - ``offset.offset_ff`` (30 samples at ss_cold)
   * - Decision noise, 3 sigma
     - 0.15
     - 0.40
     - ``noise.decision_noise_ff``
   * - Sum (random terms in power)
     - 1.88
     - 4.28
     -
   * - Limit (4 % of the span)
     - 2.00
     - 6.40
     -

The G/w term uses the ethanol-like sensor at 100 MHz: 1.2 fF in range 0 and
3.8 fF in range 1. Range 0 is the hard case, because the half step alone takes
62 % of it. The first cut reaches the first three rows, but its harmonic bias
(up to 1.1 fF), its noise (0.6 to 1.1 fF rms) and its offsets (several fF)
each break range 0 alone.

Synchronous integrating demodulator
-----------------------------------

The IF that a capacitive imbalance makes is a 5 MHz tone whose peaks sit at a
known phase of the beat. A decision that integrates the IF with a weight of
+1 around the positive peak and -1 around the negative peak is a matched
filter for that tone. It rejects DC, so offsets ahead of the sign change
cancel, and its bandwidth falls as the integration grows, so several beats
average the noise. A weight of +1 over 120 deg, 0 over 60 deg, -1 over 120 deg
and 0 over 60 deg has no third harmonic at all, so the 15 MHz term of a
dispersive sensor, the largest one, drops out.

::

   ifp/ifn -> transconductor -> chopper (pos, neg; both off = hold) -> C_int -> StrongARM -> SR latch -> comp
                                                     ^ clear resets C_int      ^ strobe
   pos, neg, clear and strobe come from balance_search

The cells change as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 32 52

   * - Cell
     - Ports
     - What it does
   * - demodulator (new)
     - inp inn pos neg clear outp outn vdd vss
     - NMOS differential pair with source degeneration (linear to about
       +-50 mV, limits above), PMOS current loads whose gate comes from a
       replica of one half held at the reference common mode, and a chopper of
       four NMOS switches after the pair: pos connects the pair straight onto
       two 1 pF cap_cmim integrating capacitors, neg connects it crossed, and
       with both low the pair's outputs go to a matched dump pair and the
       capacitors hold. clear shorts the capacitors to each other and to a
       divider at 0.55 vdd. Gain g_m T / C about 20 for one beat
   * - comparator
     - inp inn clk out vdd vss
     - StrongARM latch and SR latch as before, with no input low-pass. Its
       offset divides by the demodulator's gain
   * - balance_search
     - adds pos, neg, clear; keeps strobe
     - Windows of 7 clock cycles (126 deg of the beat), centred on the
       capacitive peaks by window_delay in half clock cycles. Each trial
       integrates N whole beats (N_early for bits 5 to 3, N_late for bits 2 to
       0 and the final trial, both programmable), strobes 1 cycle after the
       last window, and decides after the two synchroniser flops. clear is
       high from the decision until the next window. A trial takes 2 beats
       when N = 1, so the search takes about 3 us at N = 1 and 15 us with
       N_late = 16

The chopper sits after the transconductor, so the IF amplifier's output offset
and the pair's own offset are DC currents that the +1 and -1 windows take in
equal measure, and they cancel over each whole beat. What is left is the
mismatch of charge injection between the pos and neg switches and the
StrongARM's offset over the gain. The 200 MHz ripple at a 100 MHz drive puts
14 whole ripple periods in each window and integrates away.

Timing of one trial at a 100 MHz drive, times after the beat that starts the
integration: the positive window from 10 to 80 ns, the negative one from 110 to
180 ns, strobe at 185 ns, decision at 225 ns, new code and clear from 225 ns,
settling until the positive window of the beat after next.

Estimated figures, to be confirmed by the rows once built:

- harmonic bias: third harmonic nulled, fifth and seventh weighted 0.2 and
  0.14 of a point sample, so about 0.1 fF in range 0 and 0.3 fF in range 1;
- noise: e_n about 12 nV/rtHz at the mixer input against about 0.1 mV/fF at
  100 MHz, so sigma about 0.21 fF / sqrt(N) in range 0; N_late = 16 gives
  0.05 fF;
- offset: StrongARM sigma about 3 mV over a gain of 20 is 0.15 mV, against
  about 4 mV/fF at the capacitors, so under 0.05 fF; charge injection about
  0.05 fF.

Rows that judge it
------------------

- ``comp_zero``: the demodulator's output at the strobe with the bridge
  balanced by the lossy sensor, referred to fF (kept, limit 0.1 fF).
- ``decision_noise``: rms from .noise over the decision's bandwidth at the
  demodulator's output, divided by its slope at the strobe and by the
  averaging, in fF, both ranges, every corner. An estimate from .noise.
- ``offset_cancelled``: the input-referred offset left after cancellation, in
  fF, from a short bench with 30 fixed-seed mismatch samples at ss_cold,
  statistic 3sigma.
- ``strobe_phase``: the window centre's distance from the capacitive peak.
- ``comp_slope`` stays until ``decision_noise`` bounds what it stood for.
