Design review
=============

The plan was read by reviewers who had only the specification and the plan, and
each fault below comes with a case that shows it. The table keeps the finding,
its severity, the fix and the run that covers it. "Not run yet" means that the
covering run does not exist in this release, and that the item stands in
``signoff/pending``.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The sensor does not scale with cap_cmim but the reference does, so one
       range capacitor leaves range 1 full scale 19 fF short at ff_cold and air
       out of reach at the slow corners.
     - blocker
     - The range pin switches a second set of unit cells, so the step doubles
       in range 1 (2.26 and 4.5 fF at tt). No range capacitor on ref.
     - ``coverage`` at every corner in both ranges (air and full-scale margins).
       The search sweep beyond each end is not run yet.
   * - DR2
     - With the LO stopped the mixer leaves the IF amplifier's inputs on a
       floating capacitance, so its feedback factor nears 1 and a margin set
       for 1/11 is lost.
     - blocker
     - Capacitors across R_f, a second pole high enough for a feedback factor
       near 1, no capacitor at the mixer's IF nodes.
     - ``ifamp_stab`` with the mixer and bridge at the inputs, LO held in each
       phase (stability_dm, stability_cm), and ``conv`` at 0.1 GHz printing
       ``stray_tone_mv``. Stability with the LO running at 0.1 GHz is read only
       through that stray tone.
   * - DR3
     - At 100 MHz the mixer's resistive load differentiates the bridge output,
       so a strobe one cycle after the beat reads the conductance and leaves
       2.6 to 3.9 fF with the ethanol-like sensor.
     - blocker
     - Strobe delay programmable in half clock cycles, set from simulation, and
       the lossy sensor in the search bench.
     - ``search`` with the ethanol-like sensor and a 1 uS conductance run.
   * - DR4
     - The comparator would sample a 200 MHz sawtooth and about 0.7 mV rms of
       IF noise.
     - major
     - An rppd and cap_cmim low-pass near 10 MHz at the comparator inputs
       (10.2 MHz at tt), its lag counted in the strobe delay.
     - ``search`` prints the comparator's input slope in mV/fF (row
       ``comp_slope``). It reads 0.24 to 0.48 mV/fF, under 0.35 in range 1 and at
       ff_cold in range 0, and stands in ``signoff/pending``. The model-level search with injected
       noise is not run yet.
   * - DR5
     - The range 0 residual budget does not close with each block at its own
       limit (2.12 fF against 2.0 fF).
     - major
     - Bank DNL under 0.05 step and a zero-imbalance input under 0.1 fF.
     - ``search`` prints the zero-imbalance value in fF (row ``comp_zero``),
       which reads 0.002 to 1.08 fF and stands in ``signoff/pending``. The
       ``bank`` bench prints the bank's DNL at the major carries (row
       ``bank_dnl`` on the schematic, ``bank_dnl_drawn`` on the extraction in
       ``signoff/trim_bank.toml``).
   * - DR6
     - Offsets are invisible to the residual row, which runs without mismatch.
     - major
     - rsil level shift, and offset cancellation designed with the mismatch
       work.
     - Not run yet (the 30-sample mismatch run of the search).
   * - DR7
     - lo_clk enters the logic unsynchronised and an edge at the threshold
       reaches Icarus as x.
     - major
     - Two-flop synchronisers on lo_clk and comp, bridges with
       in_low = in_high = vdd/2, and a beat detector that waits for a low
       sample, so an x delays the beat by a cycle instead of losing it.
     - ``search`` starts the LO on the drive's edges, and the Icarus bench of the
       logic holds lo_clk at x for a cycle (tests/test_rtl.py).
   * - DR8
     - rsil at wcs and 85 C leaves about 1 nV/rtHz of noise margin.
     - major
     - R_in 0.8 kohm, level shift by rsil resistors.
     - ``noise`` at every corner with each contributor printed.
   * - DR9
     - At 0.1 GHz the third-harmonic ratio sits within 0.3 dB of -9 dB.
     - major
     - No IF gain rise from 5 to 15 MHz.
     - ``conv`` at 0.1 GHz runs two LO start phases a quarter period apart at
       every corner; ``ifamp_stab`` prints the gain at 5, 15 and 25 MHz.
   * - DR10
     - CI does not fit in 30 minutes on the plan's run count.
     - major
     - Start from the operating point, read mismatch at the bridge output over
       a few drive periods with the mixer held, time each bench.
     - ``.ci/run`` prints signoff's wall time and each bench's run times. The
       last run took 43 minutes, over the 30-minute aim, and stands in
       ``signoff/pending``.
   * - DR11
     - at_limit is wrong at both ends of the bank.
     - minor
     - at_limit only when the final residual exceeds half a step at an end.
       At code 63 the bank has no level above 63.5, so at_limit there fires for
       any residual above the last level.
     - tests/rtl/tb_balance_search.sv cases 10 % beyond each end.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - A range capacitor on ref and the off cells' floor put code 0 above air
       (84.7 fF against 80 fF in range 1, 35 to 37 fF against 30 fF in range 0).
     - blocker
     - No range capacitor on ref. A never-switched replica of every element of
       the bank, drawn beside it in the bank cell, sits on the sense arm, so
       code 0 balances an empty sense pin in range 0. Range 1 later gained
       range units on ref (DR24).
     - ``coverage`` prints the balance points of codes 0 and 63 in fF.
   * - DR13
     - AC coupling into the comparator leaves a settling tail at the next strobe.
     - blocker
     - No AC coupling in this circuit.
     - Nothing to run until AC coupling is added.
   * - DR14
     - Whole-cycle strobes cannot hold 10 deg at every corner.
     - major
     - Strobe in half clock cycles (a negative-edge flop for the odd half).
     - ``search`` prints the strobe phase error for two LO start phases half a
       drive cycle apart (row ``strobe_phase``). The two phases land about
       9 deg apart, so the comparator's low-pass lag was set to centre them.
   * - DR15
     - One half-step element adds only a quarter step in range 1.
     - major
     - A second half-step element switched by round and range.
     - ``coverage`` prints the half step as a share of the step, at codes 0 and
       63, in both ranges.
   * - DR16
     - The IF amplifier cannot meet 0.5 dB of droop at 25 MHz.
     - minor
     - The designed droop is budgeted and carried into the harmonic ratios.
     - ``ifamp_stab`` prints the gain at 5, 15 and 25 MHz at every corner.

Cases from a later reading
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR17
     - The residual is signed and its row has only an upper limit, so a search
       that ends two codes high (about -8 %) would pass.
     - major
     - ``residual_pct`` is the magnitude, and the signed value is printed as
       ``residual_signed_pct``.
     - tests/test_post.py checks equal residuals of both signs.
   * - DR18
     - With code 0 accepted at 27 fF and 1 fF of untrimmed mismatch, range 0
       air has about 1.1 fF of room, and one chip in seven fails.
     - major
     - The floor replica is always on the sense arm, so code 0 balances about
       0 fF. ``coverage`` requires 6 fF (three times the mismatch row's 2 fF)
       beyond each end.
     - ``coverage`` rows ``cov_air_margin`` and ``cov_full_margin``.
   * - DR19
     - An auto-zeroed comparator leaves the IF amplifier's 1 mV offset, about
       1.9 fF in range 0.
     - major
     - Not built yet. The offset cancellation is to sample the IF at two
       opposite peaks half an IF period apart and compare their difference.
     - Not run yet.
   * - DR20
     - The start-up row can read 1.0 for a bias that never started, and misses
       outputs stuck at a rail.
     - major
     - ``startup`` divides by the live bias current from a separate operating
       point checked against its design value, and prints the output common
       mode as a share of vdd/2 after each ramp.
     - ``startup`` at every corner.
   * - DR21
     - The search logic stays on a drive clock of up to 2 GHz after a search.
     - major
     - Not built yet. A kit clock-gating cell under a static search enable.
     - Not run yet.

Cases from the first cut
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR24
     - With 0.15 fF on every unit's bottom plate, code 63 of range 1 at ff_cold
       sits only 2.2 fF above full scale, while code 0 balances near 0 fF, far
       below air. The floor replica was one instance of 126 units.
     - major
     - 26 range units switched onto ref by range, with their replica, and rows
       of 10 % of the span beyond each end. The replica is now part of the
       bank and drawn as an identical array beside it.
     - ``coverage`` rows ``cov_air_reach`` and ``cov_full_reach`` on the
       schematic. The scratch run with 0.15 fF per plate and the extracted
       bank in ``bank`` are recorded in the design notes. ``coverage`` on the
       extracted bank is not part of any configuration yet.
   * - DR26
     - The 0.3 um switches make the reference lossy above 1 GHz (loss tangent
       0.10 at 2 GHz at code 63, ss_cold).
     - major
     - 0.6 um switches, the widest the reach allows, and 2 um output devices
       in the range gate. What remains is recorded for the model.
     - ``bank`` prints capacitance and loss tangent at ref against code and
       frequency at every corner. The model is not built yet.
