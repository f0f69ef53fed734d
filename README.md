# BILHARM

BILHARM is the harmonic-downconversion front end of a wearable tissue-hydration
chip on IHP SG13G2. It reads a patch permittivity sensor in a balanced
capacitive bridge at the fundamental and the odd harmonics of one rectangular
drive from 0.1 to 2 GHz. A passive mixer, switched by a rectangular LO 5 MHz
above the drive, folds harmonic n of the bridge output onto an IF of n times
5 MHz, and a StrongARM comparator drives a successive-approximation search that
balances the bridge with a 6-bit trim bank. It runs on one 1.08 to 1.32 V supply
with sg13_lv devices only, from -20 to 85 C.

The bridge is double-balanced in anti-phase. The sensor arm is driven by dp and
the reference arm by dn, and both couple to outp, so the driver's carrier
cancels at balance. A dummy pair builds outn the same way, so driver skew and
supply ripple reach both outputs alike and leave as common mode.

```
 drv_clk -> drive_buffer -dp/dn-> bridge (sensor, reference, 2 dummy arms) -outp/outn-> mixer -> if_amp -ifp/ifn-> comparator -> comp
                                    | ref            sense (patch)              ^ lop/lon  (to ADC)        ^ strobe
                                 trim_bank <- t[5:0], round, range          lo_buffer <- lo_clk    balance_search (SystemVerilog)
```

## Results

Every figure below comes from the schematic (signoff/bilharm.toml simulates
every block as one) at the four corners of the specification: tt (1.2 V,
27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V,
-20 C), in both ranges. They are from
one `.ci/run` (`make test`, with `signoff run signoff/bilharm.toml`) on commit
ccde252, in a clean clone, which ended SIGNOFF OPEN after 43 minutes on 8
cores. Noise is an estimate from two .noise runs.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Conversion gain, bridge to IF, fundamental | at least 12 dB | 15.35 dB | ss_cold, 0.1 GHz, range 0 | met |
| Third to fundamental ratio | -13 to -9 dB | -9.24 dB | ss_cold, 2 GHz, range 1 | met |
| Fifth to fundamental ratio (stretch, tt) | -19 to -14 dB | -15.41 dB | tt, 2 GHz | met |
| Residual after the search | at most 4 % | 2.84 % | ss_cold, range 0 | met |
| Untrimmed mismatch sigma, 30 samples | at most 2 fF | 1.26 fF | ss_cold, range 1 | met |
| Input-referred IF noise at 5 MHz (estimate) | at most 15 nV/rtHz | 12.92 nV/rtHz | ss_hot, range 1 | met |
| Power, 1 GHz drive | at most 14 mW | 9.76 mW | tt, range 1 | met |
| IF change for a sensor step, tt | at least 50 mV | 131.1 mV | tt, range 0 | met |
| IF change for a sensor step | at least 50 mV | 108.4 mV | ss_cold, range 0 | met |
| Differential phase margin | at least 60 deg | 63.7 deg | ff_cold | met |
| Common-mode phase margin | at least 45 deg | 53.0 deg | ff_cold | met |
| Bias after supply ramps | 0.9 to 1.1 | 1.000 | every corner | met |
| Output common mode after ramps | 0.9 to 1.1 of vdd/2 | 0.981 to 1.021 | ss_cold, ff_cold | met |
| Unknown logic outputs after reset | 0 | 0 | Icarus | met |
| Code 0 below air | at least 6 fF | 30.1 fF | ff_cold, range 0 | met |
| Code 63 above full scale | at least 6 fF | 16.4 fF | ff_cold, range 1 | met |
| Half step, share of a step | 0.45 to 0.55 | 0.464 | ss_cold, range 1 | met |
| Strobe from the capacitive peak | at most 10 deg | 9.46 deg | ff_cold, range 1 | met |
| Code shift for 1 uS of sensor loss | at most 1 | 1 | tt, range 0 | met |
| Comparator input slope | at least 0.35 mV/fF | 0.242 mV/fF | ff_cold, range 1 | missed, pending |
| Comparator input at balance | at most 0.1 fF | 1.08 fF | ss_cold, range 1 | missed, pending |
| Model against transistors, Debye fit, logic bench, flow | | | | not built, pending |

The rows on the output common mode, the trim bank's reach and half step, the
strobe, the conductance shift and the comparator's input are the design's own,
from the design review (doc/design_review.rst). signoff/pending lists every
row and part still open, with its reason.

## Blocks

| Cell | Ports | What it does |
|---|---|---|
| drive_buffer | clk dp dn vdd vss | Five-stage tapered inverter chains with cross-coupled pairs that align dp and dn |
| bridge | dp dn sense ref outp outn range vdd vss | Four 200 fF arms and four 200 fF couplings, 50 kohm discharge on each arm node, and dummy loads with range switches |
| trim_bank | ref floor t0 t1 t2 t3 t4 t5 round range vdd vss | Binary bank of 2.54 fF unit cells on 0.6 um bottom-plate switches, a second set and 26 fixed units for range 1, half-step elements for round, and on floor a replica of every element with its switch off |
| mixer | rfp rfn lop lon ifp ifn vss | 0.8 kohm input resistors ahead of a 16 um NMOS quad, whose IF side is the amplifier's summing nodes |
| lo_buffer | clk lop lon vdd vss | The drive buffer's topology, sized for the quad's gates |
| if_amp | inp inn outp outn vdd vss | Fully differential two-stage Miller amplifier, R_f 10 kohm with 0.16 pF, continuous-time CMFB, constant-gm bias with start-up |
| comparator | inp inn clk out vdd vss | 24 kohm and 0.8 pF low-pass at 8.4 MHz, StrongARM latch and SR latch |

ip/bilharm.sp wires the seven cells with estimated wire loads. rtl/balance_search.sv
is the search logic, which runs inside ngspice through d_cosim and Icarus in the
search bench.

## Drawn cells

The bridge and the mixer are drawn by klayout.db scripts in layout/ with the
kit's PCells, built by `make layout`. Each has a kind analog configuration with
the same four corners, whose row runs on the Magic extraction.

| Cell | Size | Configuration | Row | Limit | Worst, extracted |
|---|---|---|---|---|---|
| bridge | 109.0 x 182.7 um | signoff/bridge.toml | imbalance with equal sensor and reference, referred to sensor capacitance | at most 0.1 fF | 0.027 fF, ss_hot, range 0 |
| mixer | 10.3 x 72.9 um | signoff/mixer.toml | difference between the two LO phases' rf-to-if resistance, wiring included | at most 2 ohm | 0.007 ohm, ss_hot |

signoff/bilharm.toml still simulates both cells as schematics with estimated
wire loads. `make layout-png` draws doc/bridge_layout.png and
doc/mixer_layout.png from the built GDS.

## Use

Two commands set up and check everything on a machine with the tools below:

    make demo    # the front end at tt: the step bench, and the conversion bench at 2 GHz
    make test    # the measurement and logic tests, then signoff run on signoff/bilharm.toml

`make test` ends with signoff's verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending,
which names what is not built or not met yet, with the reason.

The trim bank is drawn. Its layout is built and judged on its own (DRC, LVS,
and the DNL of the extracted bank at every corner in the bank bench):

    make build/gds/trim_bank.gds && signoff run signoff/trim_bank.toml

## Tools

The project needs signoff (the sign-off command installed on this machine,
`signoff help`), ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Icarus
Verilog 13, and Python 3 with numpy, scipy and pytest (.ci/run installs the
Python packages from PyPI). The measurement code in bilharm/ uses numpy alone,
and scipy is not used yet. Each coherent 200 ns spectrum line is the exact
Fourier integral of the straight lines between the simulator's time points,
which equals the FFT bin of that waveform, and the sharp edges of the switched
waveforms alias nothing.

## Layout of the repository

| Folder | Holds |
|---|---|
| ip/ | one SPICE subcircuit a cell, and the top cell bilharm.sp |
| rtl/ | balance_search and its d_cosim wrapper |
| benches/ | one ngspice deck a bench, with shared parts in benches/parts/ |
| bilharm/ | the Python measurement code that each deck's post runs |
| tests/ | pytest tests, Icarus benches (tests/rtl/), planted faults (tests/faults/) |
| signoff/ | the configuration, the locked limits and the pending list |
| layout/ | one klayout.db script a drawn cell, and the PNG plotter |
| doc/ | design review table, design notes and layout pictures |
