Real-number model
=================

``model/bilharm_model.sv`` is a real-number SystemVerilog model of the whole
front end, for benches that are too long for the transistors: the logic's own
bench around balance_search, the Debye fit, and model-level searches with
injected noise. It runs in Icarus (``iverilog -g2012``), and its parameters
come from block simulations at the corner that it stands for.

How it works
------------

The model keeps no waveform of the carrier. At every edge of ``drv_clk`` and
at every rising edge of ``strobe`` it takes the phase of the drive and of the
LO from their last rising edges (less the buffers' delays), and builds the IF
from the odd drive harmonics n = 1 to 9 as phasors. The phasors are solved
again only when the code, round, the sensor or a clock period changes, so a
search of 1.7 us at 0.1 GHz takes about 0.2 s in Icarus.

**Drive.** DP is a square wave of the buffer's swing V with edges of t_e, and
DN is its inverse, so harmonic n of DP is

.. math:: V_n = -j \frac{2V}{\pi n} \frac{\sin(\pi n f t_e)}{\pi n f t_e}

**Bridge.** The sense node (s), the reference node (r) and the mixer's input
(o) are solved as a nodal network at w = 2 pi n f, with DP = V_n and
DN = -V_n:

.. math::

   \left[\begin{array}{ccc} d_s & -jB_{sr} & -jB_{cs} \\ -jB_{sr} & d_r & -jB_{cr} \\
   -jB_{cs} & -jB_{cr} & d_o \end{array}\right]
   \left[\begin{array}{c} v_s \\ v_r \\ v_o \end{array}\right] =
   \left[\begin{array}{c} jB_{as} V_n \\ -jB_{ar} V_n \\ 0 \end{array}\right]

B is w times a capacitance (arms, couplings to the output, and the small
coupling between sense and ref). Each diagonal holds the node's arm and
couplings and its shunt admittance. The sense node carries the sensor
Y = G + jwC (with a Debye branch jwC_d/(1 + jw tau) when one is set), the
bank's floor replica, its wiring and the bridge's own parasitics. The ref node
carries the trim bank at its code, its wiring and parasitics. The output node
carries its wiring and the mixer.

The mixer's load is not a plain resistor to ground. Each port is a branch
Z_m (input resistor and switch) into the summing nodes, and a single-ended
signal at outp puts half its current into their common mode, which the
amplifier's loop does not hold at the drive frequency (about 1.3 pF and
250 uS at tt). The common-mode voltage then drives outn, which the dummy arms
load with Z_n (about 280 fF). So outp sees

.. math:: Z_{load} = Z_m + Z_c \parallel (Z_m + Z_n)

and with v_c the common-mode voltage, the mixer commutates the difference of
the two ports' currents:

.. math:: I_n = \frac{v_o - v_c}{Z_m} + \frac{v_c}{Z_m + Z_n}

Leaving this out put the model's outp at 1.15 mV against 1.74 mV on the
transistors at ss_cold (0.1 GHz drive, air, code 24, a scratch run of the
chain on the schematic with the bridge and mixer extracted), and outn's 1 mV
went unexplained.

The trim bank and its floor are written as a lossless and a lossy part,
because the switches' resistance makes the bank lossy above 1 GHz (DR26):

.. math::

   Y_{bank} = jw\left(C_{b} + \frac{C_{b,l}}{1 + jw\tau_b}\right)
   + \mathrm{code}\cdot jw\left(C_{s} + \frac{C_{s,l}}{1 + jw\tau_s}\right)
   + \mathrm{round}\cdot jw\left(C_{h} + \frac{C_{h,l}}{1 + jw\tau_h}\right)

**Mixer.** The square-wave LO moves harmonic n to n times the beat with
weight 2/(pi n). The LO runs above the drive, so the IF carries the conjugate
of each harmonic's current:

.. math:: I_{IF,n} = -j \frac{2}{\pi n} I_n^*

**IF amplifier.** A transimpedance over a second-order denominator, taken
with the bridge and mixer as its source and the comparator and ADC as its
load:

.. math:: Z_T(f) = \frac{R_T}{1 + j f/(f_0 Q) - (f/f_0)^2}

so ``if_diff`` = sum over n of Re(Z_T(n f_IF) I_IF,n exp(j n psi)), with psi
the LO phase less the drive phase.

**Comparator.** ``comp_in`` is ifn - ifp through the first-order input
low-pass, stepped in time between updates with the input taken at its mean
over the interval, so settling after a code change is modelled. On a rising edge
of ``strobe``, ``comp`` becomes 1 when comp_in + offset_v + noise is above
zero, which is the transistor comparator's sense: 1 while the sensor exceeds
the reference, so balance_search keeps the bit.

Interface
---------

The ports are those of the front end's logic side: drv_clk, lo_clk, t[5:0],
round, range, strobe and comp. A bench sets and reads these variables:

=================  =====  ================================================================
Name               Dir    Meaning
=================  =====  ================================================================
sensor_ff          set    Sensor capacitance (fF), takes effect at the next update
sensor_us          set    Sensor conductance (uS)
debye_ff           set    Debye branch capacitance (fF), 0 leaves the branch out
debye_tau_ps       set    Debye branch time constant (ps)
offset_v           set    Comparator input-referred offset (V)
noise_v            set    rms noise added to comp_in at each strobe (V), from xorshift32 and Box-Muller with a fixed seed
if_diff            read   ifp - ifn (V), updated at every drive edge
comp_in            read   Comparator input after its low-pass, ifn - ifp (V)
if_re, if_im       read   Complex IF amplitude of harmonic n (V), arrays over 1 to 9
updated            event  Triggered after every update (drive edges and strobe)
load(path)         task   Reads a parameter file; ``+model_params=PATH`` does it at time 0
=================  =====  ================================================================

A missing file, a missing or unknown parameter, or a line that is not
``name value`` stops the simulation with ``$fatal``. So does a range pin that
differs from the file's range. A bench that samples if_diff or comp_in on a
drive edge should wait for ``updated``: on the edge itself it can read the
values of the edge before, which is half a drive period (9 deg of the beat at
0.1 GHz) late.

Parameters
----------

``model/characterise.py`` writes one file per corner and range from four
short ngspice decks, through signoff's header and netlist (the drawn bridge
and mixer as extracted, the other cells as schematics), so no figure is typed
in. The committed files under ``model/params/`` were made by the ``model``
bench and say so on their first line. The ``model`` bench never reads them: it
characterises again in its own run folder. The third line of a file gives
each fit's worst error, in fF for the bank's four fits and as a share of the
response for the IF amplifier, the mixer and the summing nodes.

============================================  =======================================================================================  =======================================================================================
Name                                          Meaning                                                                                  Block simulation
============================================  =======================================================================================  =======================================================================================
arm_sense_ff, arm_ref_ff                      Drive arm capacitance of each side                                                       bridge, admittance matrix at 0.1 GHz
couple_sense_ff, couple_ref_ff                Coupling from each arm node to outp                                                      bridge, admittance matrix
couple_sr_ff                                  Coupling between sense and ref                                                           bridge, admittance matrix
sense_node_ff, sense_node_us                  Each node's own capacitance and conductance to ground (discharge resistors, parasitics)  bridge, admittance matrix (row sums)
ref_node_ff, ref_node_us                      As above, ref                                                                            bridge, admittance matrix (row sums)
out_node_ff, out_node_us                      As above, outp                                                                           bridge, admittance matrix (row sums)
outn_self_ff, outn_self_us                    outn's load from the dummy arms, drive at rest                                           bridge, admittance matrix
wiring_sense_ff, wiring_ref_ff                The bank's wiring on sense and ref                                                       bank_wiring
wiring_out_ff                                 Wire load on outp and outn                                                               the top cell's wire loads
bank_fixed_ff, bank_lossy_ff, bank_tau_ps     Bank at code 0, lossless and series-RC parts                                             trim bank, AC at 0.1 to 10 GHz, fitted
step_fixed_ff, step_lossy_ff, step_tau_ps     Change per code                                                                          codes 0 and 63, same fit
half_fixed_ff, half_lossy_ff, half_tau_ps     Change when round rises                                                                  round 0 and 1 at code 0, same fit
floor_fixed_ff, floor_lossy_ff, floor_tau_ps  Floor replica on the sense arm                                                           same deck, floor pin
mixer_us, mixer_ff, mixer_tau_ps              Mixer input branch: conductance with a lag, beside a capacitance                         mixer with its summing nodes held, LO held, 0.1 to 10 GHz
summing_us, summing_ff                        Summing nodes' common mode, both together                                                mixer and IF amplifier with both ports driven together, less the two branches, to 1 GHz
if_transimpedance_ohm, if_f0_mhz, if_q        IF amplifier transimpedance and its pole pair                                            bridge, mixer, IF amplifier, comparator and ADC load, LO held, 1 to 45 MHz, fitted
lowpass_mhz, lowpass_gain                     Comparator input low-pass corner and DC gain                                             same deck, comparator's filtered input
drive_delay_ps, drive_edge_ps, drive_swing_v  Drive buffer delay, edge (20 to 80 % over 0.6) and swing                                 drive buffer into the bridge, transient at 1 GHz
lo_delay_ps                                   LO buffer delay                                                                          LO buffer into the mixer, same transient
range                                         Range the file stands for                                                                the bench's range
============================================  =======================================================================================  =======================================================================================

Benches
-------

``model`` runs the characterisation, then the whole chain on transistors at a
0.1 GHz drive, at the code that balances mid-scale (24 in range 0, 35 in range
1) with round high. A sensor at air gets a third of the air-to-full-scale step
three times through bench switches, so one transient gives four sensor values,
each in its own 200 ns window after 60 ns of settling and 10 ns before the next
switch. 0.1 GHz is the search's drive and the cheapest transient, 3.2 to 4.0
CPU minutes a run with the characterisation. The model runs
the same clocks and staircase. Both IF fundamentals are projected on the
transistors' change over the sweep, and ``if_error_pct`` is the largest
difference divided by the largest in-phase amplitude of the transistors.

``debye`` characterises at tt in range 0 and runs the model alone. Three
non-dispersive standards (eps 1, 40 and 80) and the Debye sensor are read at
drive frequencies of 0.1, 0.2, 0.5, 1 and 2 GHz and at the first, third and
fifth harmonics. The three standards calibrate each point, as in a one-port
calibration, since any linear network read through one admittance gives
(a + bY)/(1 + cY). A Debye fit through the fifteen permittivities gives eps_s,
eps_inf and tau, and ``param_error_pct`` is the largest of their relative
errors. The material is the architecture's ethanol-like one (eps_s 25.07,
eps_inf 4.26, tau 143.3 ps). The model is linear in the sensor's admittance
and noiseless, so three standards calibrate it exactly and the fit returns the
material to numerical precision. What the bench shows is that the model's
harmonics, phases and bank loss are consistent over 0.1 to 10 GHz, and that
the method works. It says nothing yet about the instrument's accuracy with
noise, offset or a drifting calibration.

``model_ifamp`` characterises and prints the model's IF gain (transimpedance
times the mixer's conductance) at 5, 15 and 25 MHz, and the droop of 15 and
25 MHz against 5 MHz. The project's row ifamp_droop holds the droop at 15 MHz
between -0.4 dB (a rise that the third-harmonic ratio's -9 dB bound leaves at
0.1 GHz) and 1.5 dB (the droop budgeted at 25 MHz at ss_hot), at every corner.

Results
-------

The model bench at every corner and range in the whole run of commit
4906e22. The transistor side is the schematic with the bridge and mixer
extracted. Amplitudes are the in-phase IF fundamental at the first and last
sensor values, transistors and model.

=========  =====  ==================  ==================  ==============
Corner     Range  Air (mV), T / M     Full (mV), T / M    if_error_pct
=========  =====  ==================  ==================  ==============
tt         0      -8.51 / -8.62       10.09 / 10.09       1.10
tt         1      -35.05 / -35.14     9.17 / 9.25         0.23
ss_cold    0      -9.75 / -9.63       7.24 / 7.21         1.21
ss_cold    1      -37.22 / -36.91     3.80 / 3.81         0.84
ss_hot     0      -12.58 / -12.71     9.66 / 9.71         1.05
ss_hot     1      -48.50 / -48.81     5.20 / 5.36         0.63
ff_cold    0      -5.09 / -5.18       9.63 / 9.57         0.95
ff_cold    1      -23.16 / -23.11     11.11 / 11.10       0.23
=========  =====  ==================  ==================  ==============

``debye`` at tt in the same run, model only, recovered eps_s 25.070, eps_inf
4.260 and tau 143.30 ps, a param_error_pct of 1.0e-4 %.

``model_ifamp`` at each corner (model from the schematic amplifier), in the
same run:

=========  =========  ==========  ==========  ==========  ==========
Corner     5 MHz      15 MHz      25 MHz      Droop 15    Droop 25
=========  =========  ==========  ==========  ==========  ==========
tt         22.92 dB   22.77 dB    22.47 dB    0.15 dB     0.45 dB
ss_cold    22.43 dB   22.28 dB    21.95 dB    0.16 dB     0.48 dB
ss_hot     22.71 dB   22.25 dB    21.41 dB    0.46 dB     1.30 dB
ff_cold    22.95 dB   22.92 dB    22.84 dB    0.03 dB     0.11 dB
=========  =========  ==========  ==========  ==========  ==========

The transimpedance's pole pair fits with Q 0.49 to 0.64 at the four corners
with the 0.22 pF feedback capacitor, so the droop stays inside the 1.5 dB
budgeted at 25 MHz at ss_hot. With 0.13 pF the pair's Q was 0.68 to 0.91 and
the gain rose slightly to 25 MHz. With the LO running the amplifier lifted the
third-harmonic ratio at 0.1 GHz toward its bound by more than this rise shows,
and the larger capacitor is the fix (doc/design_notes.rst).
ifamp_stab's voltage gain from the bridge output droops more, because the
mixer's input impedance seen from there rises with frequency. The planted
fault (feedback capacitors ten times too large) failed the ifamp_droop row in
the same run, as it must, because the model follows the amplifier as patched.

What it leaves out
------------------

- The carrier and its mixing products around the drive frequency (the 200 MHz
  ripple at a 0.1 GHz drive): only the IF harmonics are built.
- Mismatch and device noise, apart from what a bench sets in offset_v and
  noise_v. The IF amplifier's and StrongARM's offsets are not characterised.
- The bank's DNL: the step is taken as the average of codes 0 to 63.
- Nonlinearity: clipping of the IF amplifier beyond its linear swing, and the
  junction capacitances' change with the arm nodes' swing.
- The summing nodes' differential impedance away from the IF, and the LO
  edges' effect on conversion. The model is within 1.3 % of the transistors
  at a 0.1 GHz drive. At 1 GHz (tt, range 1, ``make model-1ghz``, a record
  outside CI) it read 9.3 % high in amplitude, with its balance point right,
  so its absolute IF amplitude holds at 0.1 GHz only (doc/design_notes.rst).
- The StrongARM's decision time and metastability: comp follows the strobe's
  edge at once.
