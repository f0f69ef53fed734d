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
     - ``search`` prints the comparator's input slope in mV/fF
       (``comp_slope_mv_ff``, 0.24 to 0.48 mV/fF). Its row went once the
       decision-noise rows (DR23) divided the noise at the comparator's
       inputs by that slope, which is what the slope stood for. The
       model-level search with injected noise (``make noise-search``,
       doc/records.rst) ends 470 of 500 searches within 4 % in range 0 and
       all 500 in range 1 with the noise alone.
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
     - tests/rtl/tb_balance_search.sv cases 10 % beyond each end, ``sar_tb``
       cases beyond the bank's ends, and the model-level sweep
       (``make search-sweeps``, doc/records.rst) at every corner.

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

Review of the first cut
-----------------------

The landed first cut was read cell by cell and bench by bench, and short
single-corner runs confirmed each case below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - comp_zero is the IF harmonics of a lossy, dispersive sensor at
       balance (15, 25 and 35 MHz, 0.8 to 1.1 fF in range 1 at ss_cold),
       which the first-order low-pass only halves; it is not an offset.
     - major
     - Not fixed yet. The planned demodulator (doc/decision_path.rst) was
       reviewed before it was built and failed that review (DR27 to DR37).
       The pending reason of ``comp_zero`` names the harmonics.
     - ``comp_zero`` and ``comp_zero_shifted`` at every corner in both
       ranges, with the lossy sensor. Pending.
   * - DR23
     - Decision noise is outside every budget: about 0.27 mV rms at the
       comparator's filtered inputs against 0.3 to 0.6 mV/fF.
     - major
     - A residual budget per range (doc/decision_path.rst) and rows of the
       design's own. Not closed yet.
     - ``decision_noise_r0`` and ``decision_noise_r1`` from ``noise``: the
       .noise total at the comparator's filtered inputs over 10 kHz to
       10 GHz, over the change that a known sensor step makes there at
       100 MHz with the clocks running, at every corner. Pending.
   * - DR24
     - With 0.15 fF on every unit's bottom plate, code 63 of range 1 at ff_cold
       sits only 2.2 fF above full scale, while code 0 balances near 0 fF, far
       below air. The floor replica was one instance of 126 units.
     - major
     - 26 range units switched onto ref by range, with their replica, and rows
       of 10 % of the span beyond each end. The replica is now part of the
       bank and drawn as an identical array beside it.
     - ``coverage`` rows ``cov_air_reach`` and ``cov_full_reach`` at every
       corner, on the bank's schematic with the drawn bank's wiring as loads.
       The scratch runs with 0.15 fF per plate and with the extracted bank
       are recorded in the design notes.
   * - DR25
     - start enters the search logic unsynchronised and reset has no
       synchroniser, and the synthesised strobe's latency is not in the
       search bench.
     - major
     - Two-flop synchronisers on start and reset (asynchronous assertion,
       release on the second edge), and the kit's clock gate under an enable
       built from the synchronised start and the state. The flow's strobe
       latency at the slow corner (1.47 ns) delays the cosimulated strobe
       (doc/logic.rst).
     - ``sar_tb`` with start on a clock edge, an abort, a reset mid-search and
       the gated clock at 1 and 2 GHz; ``sar_flow`` prints the latency at both
       corners; ``search`` at tt in range 0 with the latency.
   * - DR26
     - The 0.3 um switches make the reference lossy above 1 GHz (loss tangent
       0.10 at 2 GHz at code 63, ss_cold).
     - major
     - 0.6 um switches, the widest the reach allows, and 2 um output devices
       in the range gate. What remains is recorded for the model.
     - ``bank`` prints capacitance and loss tangent at ref against code and
       frequency at every corner. The model fits the bank's capacitance and
       loss against frequency from a block simulation at each corner
       (doc/model.rst), and ``model`` holds it to the transistors
       (model_agreement, at a 0.1 GHz drive). At 1 GHz the model reads
       about 9 % high, with its cause not found (``make model-1ghz``).

The smaller points of the same reading are handled as follows. ``conv``'s
stray tone with the LO running at 0.1 GHz has a row of its own,
``lo_running_stability``. The noise estimate is referred through the
conversion measured with the clocks running, and the ``noise`` deck now reads
totals only, so it names no device and reads the extracted netlists alike; its
bridge term is the whole noise at the mixer input at 1 GHz, which also holds
the IF chain's noise seen there and so reads high (about 3 nV/rtHz against
0.4 nV/rtHz from the bridge's own devices). ``make demo`` runs one range at tt.

Review of the planned decision path
-----------------------------------

The synchronous integrating demodulator of doc/decision_path.rst was read
before it was built, by a reviewer who had only the specification, the plan
and the first cut. Each case was worked at the worst corner, some with small
decks of the reviewer's own with the kit's models and sizes that the reviewer
chose for the unbuilt cell. The plan was not built, and these cases shape the
next one.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - The StrongARM's offset was divided by the demodulator's gain twice.
       3 mV at its input against 4 mV/fF at the capacitors is 0.75 fF sigma
       at one beat, and the early bits decide at one beat, so near code 32
       in range 0 the residual reaches 2.4 fF (4.8 %) at 1 sigma.
     - blocker
     - Early bits must average as well, or the search needs redundancy.
     - The 30-sample offset bench and the recorded mismatch search.
   * - DR28
     - Nothing holds the integrating capacitors' common mode over N beats.
       Chopper charge that leaves for the dump pair moves it 5 to 22 mV a
       beat at ss_cold, and load mismatch settles it 150 to 310 mV (1 sigma)
       away within 16 beats, while the StrongARM at ss_cold needs its inputs
       above about 0.40 V to decide within 3 ns.
     - blocker
     - A common-mode loop on the integrating capacitors.
     - The offset bench at the longest averaging, printing the common mode
       at the strobe.
   * - DR29
     - The integrator leaks through its loads, so a 2.9 mV offset leaves
       2.1 to 2.7 mV after one beat (0.32 to 0.52 fF), and 16 beats grow the
       signal 6.5 times, not 16.
     - major
     - High-impedance loads with the common-mode loop, and the window order
       swapped every other beat.
     - The offset bench with the IF amplifier's offset forced to +-3 mV.
   * - DR30
     - Clearing to 0.55 vdd leaves the NMOS chopper and clear switches with
       no overdrive at ss_cold (28 to 34 kohm at 0.59 V, 1.7 Mohm at
       0.70 V); one window moved the rising capacitor 55 mV of 258 mV.
     - major
     - Clear to about 0.42 vdd, or complementary switches.
     - A half-circuit bench at ss_cold printing one window's swing.
   * - DR31
     - Without the low-pass the capacitive peak sits 25 to 31 ns after the
       registered beat, so the planned windows are 25 to 36 deg late and a
       centred window would open before the beat is known.
     - major
     - Time the windows from the previous beat, with a wider delay field.
     - The search bench printing the window centre against the peak.
   * - DR32
     - 7-cycle windows are 126 deg, not 120, and removing the low-pass
       raises 15, 25 and 35 MHz by 1.8, 2.7 and 3.7 times against 5 MHz;
       the harmonic bias then reaches 0.64 fF against 0.30 fF.
     - major
     - Keep a low-pass ahead of the transconductor and use 6.5-cycle
       windows.
     - ``comp_zero`` in both ranges at every corner.
   * - DR33
     - The decision noise a beat is 0.28 fF from the plan's own figures and
       0.31 to 0.43 fF from the first cut's measured noise, not 0.21 fF.
     - major
     - Budget from the measured noise.
     - ``decision_noise_r0`` and ``decision_noise_r1``.
   * - DR34
     - The budget leaves out the early bits' noise, the half step's
       tolerance (0.036 step measured, 0.05 allowed) and the integrator's
       leak.
     - major
     - Add the terms.
     - The model-level search with offset and noise injected, and the
       recorded sweep near the major carries.
   * - DR35
     - The search would take 3.7 us a segment at one beat a trial, 27 CPU
       minutes a run of the search bench, and 118 minutes at 16 beats.
     - major
     - Time one run before landing. Long averaging is judged on the model.
     - ``.ci/run`` prints each bench's time.
   * - DR36
     - clear is not asserted before the first trial or after an abort, so
       bit 5 could integrate onto up to vdd of old charge.
     - major
     - clear from reset until the first window.
     - An Icarus case, and a search with the capacitors started at
       opposite rails.
   * - DR37
     - The common-mode loop and the bias would need stability and start-up
       rows, and .noise cannot be taken at a switched integrator's output.
     - minor
     - Rows for both, and decision noise from the IF's .noise spectrum
       weighted by the window.
     - New rows with the cell.

Review of the second plan
-------------------------

The split-window demodulator of doc/decision_path.rst was read before it was
built by a second reviewer, with the specification, both plans and the first
review. Each case was worked at the worst corner, some with the study decks
behind the plan and with decks of the reviewer's own. The plan was not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR38
     - The common-mode loop holds only the average of the four integrating
       capacitors, so pairs A and B end a beat at different common modes
       (-194 mV at tt and still moving on beat 9; alternating at ss_cold).
       The two-pair StrongARM then weights A and B unequally, and 14.5 mV of
       IF offset becomes a 115 mV threshold in A - B, about 21 fF a pass in
       range 0. That breaks the sum (2.07 to 2.13 fF) and the reach.
     - blocker
     - Sense and hold each pair's common mode, or keep the load gate fixed
       across both windows.
     - The demodulator and StrongARM with the IF offset forced to +-15 and
       +-37 mV over 40 beats at every corner, printing the A-B common mode
       and the flip point.
   * - DR39
     - No stability row for the common-mode loop: the A-B mode rings with a
       two-beat period at ss_cold and decays by only 0.85 a beat.
     - major
     - A transient row on the A-B common mode at the strobe.
     - That row, at every corner.
   * - DR40
     - The StrongARM's offset counts only its input devices: 16 samples at
       ss_cold give 8.2 mV sigma, 2.9 to 3.8 fF a pass, against the 4 and
       5 fF (3 sigma) the reach was sized on.
     - major
     - Size the latch and the reach on a 30-sample run.
     - The 30-sample offset bench on the two-pair latch.
   * - DR41
     - The beat is registered 0 to 18 deg after true alignment, uniformly over
       the LO's phase, and the benches try two points 9 deg apart. With the
       RC's 11 deg spread no window delay holds 10 deg, and the phase and
       harmonic term reaches 0.35 fF in range 0 at 19 deg.
     - major
     - Step the LO start phase over a whole drive cycle in the benches, and
       budget the worst.
     - ``search`` with the LO start stepped over one drive cycle at ff_cold
       and ss_cold.
   * - DR42
     - The shipped setting (two passes, 31 votes) never meets the
       transistors; CI runs one pass with one vote.
     - major
     - Run both passes with one or three votes in one segment.
     - ``search`` with both passes.
   * - DR43
     - The search benches' CPU time doubles, about 44 minutes of CI on
       8 cores for them alone.
     - major
     - Time one ss_cold run before landing.
     - ``.ci/run`` bench times.
   * - DR44
     - The transconductor's swing is used up at ff_cold: 37 mV of IF offset
       leaves about 10 mV across the NMOS cascode.
     - minor
     - Characterise to 3 sigma of offset plus an early trial's tone.
     - The cell's bench at ff_cold.
   * - DR45
     - The vote noise budget leaves out the StrongARM's 0.3 mV rms: 0.394 fF
       a vote at ss_hot in range 0, not 0.38.
     - minor
     - Count it.
     - ``decision_noise`` with the latch's noise.
   * - DR46
     - An even or zero vote count gives ties that do not cancel between the
       passes, or a code of 0.
     - minor
     - Clamp votes to an odd count of at least one.
     - ``sar_tb`` cases with votes 0 and 2.
   * - DR47
     - The replacement rows (``decision_zero`` at 0.27 fF,
       ``decision_noise_r0`` at 0.065 fF) would be looser than the rows they
       replace.
     - minor
     - Keep the first budget's limits, or write the reason down.
     - This table.

The reviewer found the two-pass sum, its rounding at both ends of the bank,
the half-beat shift's inversion of every odd IF harmonic with DC and the even
harmonics unchanged, the settling after a code change and the unchanged load
on ifp and ifn sound. Not checked: the StrongARM's noise and kickback, the
bias's start-up, an abort between passes, the flow's latency on the new
controls, flicker noise over 31 votes and range 0 phase figures at ff_cold.

Review of the third plan
------------------------

The third plan of doc/decision_path.rst (split window with a sampled input,
a replica bias and a larger latch) was read before it was built by a third
reviewer, with the specification, the three plans and the reviews before it.
The reviewer ran 17 decks of their own: the noise bench's .noise on the
present chain weighted by the plan's windows, the plan's demodulator with the
proposed latch at shifted biases, 13 mismatch samples of demodulator and
latch at ss_cold, and the low-pass at each corner. No blocker was found. The
plan was not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR48
     - The plan's vote noise (0.364 and 0.481 fF) came from the second plan's
       chain decks, with 3 fF of wiring on sense and ref where the top cell
       now carries the drawn bank's 154 and 147 fF. On the present chain a
       vote costs 0.78 to 0.83 fF in range 0 and 0.93 to 1.02 fF in range 1,
       so with 51 votes and two passes ``decision_noise_r0`` reads 0.104 fF
       against 0.05 and the range 0 sum is 2.07 fF against 2.00. 63 votes
       still give 2.04 fF. Range 1 closes at 4.20 fF.
     - major
     - Restate the vote noise on the chain as built. Range 0 needs at least
       87 votes (a 7-bit field, about 250 us a search) or the bridge's
       output per fF back from the bank's wiring.
     - ``decision_noise_r0`` and ``decision_noise_r1`` at every corner on
       the built chain.
   * - DR49
     - At ss_hot no gate level and cascode bias put the tail, the pair and
       the NMOS cascode in saturation together: -0.077, -0.059 and +0.133 V
       as proposed, and all three in triode with the gate 80 mV and the
       cascode 150 mV higher. The shift that mends ss_cold puts the ff_cold
       cascode at -0.054 V. The tail's Vdsat at ss_hot is about 0.32 V.
     - major
     - A wider tail at the same length with the replica's scaled alike, and
       the cascode biased from a replica of the pair's source.
     - ``demod_headroom`` at every corner.
   * - DR50
     - No bench measures the offset rows. The offset bench bisects a DC
       current with the clocks held, which the input coupling and the window
       difference reject, so it would read an end of its range. The pass
       offset comes from the latch and the demodulator: each pair holds
       10.9 mV sigma from the transconductor's own mismatch, which the
       coupling does not remove, and A - B reads 0.20 mV sigma at zero input
       over 13 samples at ss_cold.
     - major
     - A transient offset bench with the demodulator and latch, a ramped
       5 MHz tone at both window positions, referred to fF by the decision
       slope. About 66 CPU minutes against 27 now.
     - ``offset_pass_r0/r1`` and ``offset_r0/r1`` on that bench.
   * - DR51
     - The CPU estimate of 1.3 times leaves out the longer segments: with
       the second plan's 3.6 us a segment, the two search benches take about
       238 CPU minutes, the whole 30-minute aim on 8 cores, and the CI about
       460 CPU minutes before DR50's bench.
     - major
     - Time one ss_cold run before landing, shorten the CI segments (the
       conductance segment to a make target) and keep two passes in a
       recorded target.
     - ``.ci/run`` bench times and ``ci_time``.
   * - DR52
     - The free-running 40-state counter assumes the LO at exactly 21/20 of
       the drive. A pass is 365 beats (73 us), so 3.6 ppm of error drifts the
       windows 10 deg, and 20 ppm drifts 55 deg (hand calculation).
     - minor
     - Restart the counter at every registered beat, as the first cut's
       logic does.
     - ``sar_tb`` with the LO 20 ppm off.

The reviewer found sound: the two-pass sum and its rounding (S = 126 gives
t = 63 with round high), the half-beat shift's inversion of A - B with the
offset unchanged, the held value of the input coupling and its kT/C dropping
out of A - B, the common mode over beats (the pairs within 0.63 mV, settled in
8 beats), the replica bias under mismatch (-5.0 mV mean and 6.7 mV sigma from
vclr, -19 mV at worst over 13 samples) and a decision slope of 2.0 to
2.3 mV/fF at ss_hot. Not checked: the latch's flip point on its 2 pF
capacitors with kickback, the logic (votes, an abort between passes, restart,
the flow's latency), the harmonic bias and window phase over the LO's start
phase on the present chain, noise with the LO running and flicker over votes,
the bias's start-up, power and the two-pass target.

Cases from later runs
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR53
     - drv_clk through a sg13g2_buf_2 leaves the drive buffer unswitched at
       ss_hot, 2 GHz, so nothing converts. The datasheet called the residual met, silent on
       mismatch.
     - minor
     - The datasheet names the clock drive and the residual's miss.
     - Datasheet text.
   * - DR54
     - ``conv``'s two LO phases at 0.1 GHz put no LO edge on a drive edge.
       One that did read h3_ratio -8.92 dB at ss_hot (b2a64bb).
     - major
     - C_f 0.22 pF, comparator low-pass 9.5 MHz.
     - ``conv`` at lo_delay 0; ``make conv-phases``.
