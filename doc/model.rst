Real-number model
=================

``model/bilharm_model.sv`` is a real-number SystemVerilog model of the whole
front end, for benches that are too long for the transistors: the logic's own
bench around balance_search, the Debye fit, and model-level searches with
injected noise. It runs in Icarus (``iverilog -g2012``), and its parameters come from block
simulations at the corner that it stands for.

How it works
------------

The model keeps no waveform of the carrier. At every edge of ``drv_clk`` and
at every rising edge of ``strobe`` it takes the phase of the drive and of the
LO from their last rising edges (less the buffers' delays), and builds the IF
from the odd drive harmonics n = 1 to 9 as phasors.

**Drive.** DP is a square wave of the buffer's swing V with edges of t_e, and
DN is its inverse, so harmonic n of DP is

.. math:: V_n = -j \frac{2V}{\pi n} \frac{\sin(\pi n f t_e)}{\pi n f t_e}

**Bridge.** The sense node (s), the reference node (r) and the mixer's input
(o) are solved as a nodal network at w = 2 pi n f, with DP = V_n and
DN = -V_n:

.. math::

   \begin{bmatrix} d_s & -jB_{sr} & -jB_{cs} \\ -jB_{sr} & d_r & -jB_{cr} \\
   -jB_{cs} & -jB_{cr} & d_o \end{bmatrix}
   \begin{bmatrix} v_s \\ v_r \\ v_o \end{bmatrix} =
   \begin{bmatrix} jB_{as} V_n \\ -jB_{ar} V_n \\ 0 \end{bmatrix}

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

.. math:: I_n = rac{v_o - v_c}{Z_m} + rac{v_c}{Z_m + Z_n}

Leaving this out put the model's outp at 1.15 mV against 1.74 mV on the
transistors at ss_cold (0.1 GHz drive, air, code 24), and outn's 1 mV went
unexplained.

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
low-pass, stepped in time between updates with the input taken as straight
between them, so settling after a code change is modelled. On a rising edge
of ``strobe``, ``comp`` becomes 1 when comp_in + offset_v + noise is above
zero, which is the transistor comparator's sense: 1 while the sensor exceeds
the reference, so balance_search keeps the bit.

Interface
---------

The ports are those of the front end's logic side: drv_clk, lo_clk, t[5:0],
round, range, strobe and comp. A bench sets and reads these variables:

=================  ====  ===============================================================
Name               Dir   Meaning
=================  ====  ===============================================================
sensor_ff          set   Sensor capacitance (fF), takes effect at the next update
sensor_us          set   Sensor conductance (uS)
debye_ff           set   Debye branch capacitance (fF), 0 leaves the branch out
debye_tau_ps       set   Debye branch time constant (ps)
offset_v           set   Comparator input-referred offset (V)
noise_v            set   rms noise added to comp_in at each strobe (V), fixed seed
if_diff            read  ifp - ifn (V), updated at every drive edge
comp_in            read  Comparator input after its low-pass, ifn - ifp (V)
if_re, if_im       read  Complex IF amplitude of harmonic n (V), arrays over 1 to 9
updated            event Triggered after every update (drive edges and strobe)
load(path)         task  Reads a parameter file; ``+model_params=PATH`` does it at time 0
=================  ====  ===============================================================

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
characterises again in its own run folder.

=======================  ===================================================  ============================================
Name                     Meaning                                              Block simulation
=======================  ===================================================  ============================================
arm_sense_ff, arm_ref_ff Drive arm capacitance of each side                   bridge, admittance matrix at 0.1 GHz
couple_sense_ff,         Coupling from each arm node to outp                  bridge, admittance matrix
couple_ref_ff
couple_sr_ff             Coupling between sense and ref                       bridge, admittance matrix
sense_node_ff/_us,       Each node's own capacitance and conductance to       bridge, admittance matrix (row sums)
ref_node_ff/_us,         ground (discharge resistors, parasitics)
out_node_ff/_us
wiring_sense_ff,         The bank's wiring on sense and ref, and outp's       bank_wiring and the top cell's wire loads
wiring_ref_ff,           wire load
wiring_out_ff
bank_fixed/lossy_ff,     Bank at code 0, lossless and series-RC parts         trim bank, AC at 0.1 to 10 GHz, fitted
bank_tau_ps
step_fixed/lossy_ff,     Change per code                                      codes 0 and 63, same fit
step_tau_ps
half_fixed/lossy_ff,     Change when round rises                              round 0 and 1 at code 0, same fit
half_tau_ps
floor_fixed/lossy_ff,    Floor replica on the sense arm                       same deck, floor pin
floor_tau_ps
mixer_us, mixer_ff,      Mixer input branch: conductance with a lag, beside   mixer with its summing nodes held, LO held,
mixer_tau_ps             a capacitance                                        0.1 to 10 GHz
summing_us, summing_ff   Summing nodes' common mode, both together            mixer and IF amplifier with both ports driven
                                                                              together, less the two branches, to 1 GHz
outn_self_ff,            outn's load from the dummy arms, drive at rest       bridge, admittance matrix
outn_self_us
if_transimpedance_ohm,   IF amplifier transimpedance and its pole pair        bridge, mixer, IF amplifier, comparator and
if_f0_mhz, if_q                                                               ADC load, LO held, 1 to 45 MHz, fitted
lowpass_mhz,             Comparator input low-pass corner and DC gain         same deck, comparator's filtered input
lowpass_gain
drive_delay_ps,          Drive buffer delay, edge (20 to 80 % over 0.6)       drive buffer into the bridge, transient
drive_edge_ps,           and swing
drive_swing_v
lo_delay_ps              LO buffer delay                                      LO buffer into the mixer, same transient
range                    Range the file stands for                            the bench's range
=======================  ===================================================  ============================================

Benches
-------

``model`` runs the characterisation, then the whole chain on transistors at a
0.1 GHz drive, at the code that balances mid-scale (24 in range 0, 35 in range
1) with round high. A sensor at air gets a third of the air-to-full-scale step
three times through bench switches, so one transient gives four sensor values,
each in its own 200 ns window after 60 ns of settling. 0.1 GHz is the search's
drive and the cheapest transient, about 3.5 CPU minutes a run. The model runs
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
eps_inf 4.26, tau 143.3 ps).

``model_ifamp`` characterises and prints the model's IF gain (transimpedance
times the mixer's conductance) at 5, 15 and 25 MHz, and the droop of 15 and
25 MHz against 5 MHz. The project's row ifamp_droop holds the droop at 15 MHz
between -0.4 dB (a rise that the third-harmonic ratio's -9 dB bound leaves at
0.1 GHz) and 1.5 dB (the droop budgeted at 25 MHz at ss_hot), at every corner.

Results
-------

RESULTS_TABLE

What it leaves out
------------------

- The carrier and its mixing products around the drive frequency (the 200 MHz
  ripple at a 0.1 GHz drive): only the IF harmonics are built.
- Mismatch and device noise, apart from what a bench sets in offset_v and
  noise_v. The IF amplifier's and StrongARM's offsets are not characterised.
- The bank's DNL: the step is taken as the average of codes 0 to 63.
- Nonlinearity: clipping of the IF amplifier beyond its linear swing, and the
  junction capacitances' change with the arm nodes' swing.
- The summing nodes' impedance away from the IF, and the LO edges' effect on
  conversion, which make the model read about 2 % below the transistors.
- The StrongARM's decision time and metastability: comp follows the strobe's
  edge at once.
