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

The figures below come from one `.ci/run` (`make test`) on commit 2145885 in a
clean clone, on 2026-12-21, at the four corners of the specification: tt
(1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_cold
(1.32 V, -20 C), in both ranges. The bridge and the mixer are simulated from
their extracted layouts. The trim bank is drawn, but the front end's benches
simulate its schematic with its identical units merged and with the drawn
bank's wiring as estimated loads on ref and sense (79 and 77 fF), because its
extraction would take the CI past its two hours (doc/design_notes.rst). The
other cells are schematics. Noise figures are estimates from .noise.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Conversion gain, bridge to IF, fundamental | at least 12 dB | 17.26 dB | ss_hot, 2 GHz, ranges 0 and 1 | extracted bridge and mixer | met |
| Third to fundamental ratio | -13 to -9 dB | -9.46 dB | ss_hot, 0.1 GHz, range 1, LO edges on the drive's | extracted bridge and mixer | met |
| Fifth to fundamental ratio (stretch, tt) | -19 to -14 dB | -15.53 dB | tt, 2 GHz | extracted bridge and mixer | met |
| Residual after the search | at most 4 % | 2.42 % | ss_hot, range 0 | schematic and extraction | met without mismatch, missed with it (offset rows pending) |
| Residual with the LO half a drive cycle later | at most 4 % | 2.45 % | ss_hot, range 0 | schematic and extraction | met without mismatch, missed with it (offset rows pending) |
| Untrimmed mismatch sigma, 30 samples | at most 2 fF | 1.56 fF | ss_cold, range 1 | schematic and extraction | met |
| Input-referred IF noise at 5 MHz (estimate) | at most 15 nV/rtHz | 12.61 nV/rtHz | ss_hot, range 0 | schematic and extraction | met |
| Power, 1 GHz drive | at most 14 mW | 9.90 mW | tt, range 1 | schematic and extraction | met |
| IF change for a sensor step, tt | at least 50 mV | 93.7 mV | tt, range 0 | schematic and extraction | met |
| IF change for a sensor step | at least 50 mV | 78.5 mV | ss_cold, range 0 | schematic and extraction | met |
| Differential phase margin | at least 60 deg | 86.2 deg | ff_cold (78.8 at crossed ss_bcs) | schematic | met |
| Common-mode phase margin | at least 45 deg | 57.4 deg | ff_cold (60.7 at crossed ss_bcs) | schematic | met |
| Bias after supply ramps | 0.9 to 1.1 | 1.000 | every corner | schematic | met |
| Output common mode after ramps | 0.9 to 1.1 of vdd/2 | 0.978 to 1.020 | ss_cold, ff_cold | schematic | met |
| Model's in-phase IF against the transistors, 0.1 GHz drive | at most 5 % | 1.21 % | ss_cold, range 0 | model against schematic and extraction | met |
| Debye parameters recovered through the model (stretch, tt) | at most 5 % | 0.0001 % | tt | model | met |
| Failed checks of the search logic's bench around the model | 0 | 0 | Icarus | RTL and model | met |
| Unknown logic outputs after reset | 0 | 0 | Icarus | RTL | met |
| Violations after routing, stock OpenROAD flow | 0 | 0 | 100 MHz | routed logic | met |
| Setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 2.29 and 0.117 ns | slow, fast | routed logic | met |
| Reach below air | at least 10 % of the span | 12.1 % | ss_cold, range 1 | schematic bank | met |
| Reach above full scale | at least 10 % of the span | 24.9 % | ff_cold, range 1 | schematic bank | met |
| Half step, share of a step | 0.45 to 0.55 | 0.497 | ss_hot, range 1 | schematic bank | met |
| Bank DNL at the major carries (drawn bank) | at most 0.05 step | 0.023 | ff_cold, range 1 | extracted bank | met |
| Strobe from the capacitive peak | at most 10 deg | 5.6 deg, 5.6 deg with the LO shifted | ff_cold, range 1 | schematic and extraction | met |
| Code shift for 1 uS of sensor loss | at most 1 | 1 | ss_hot, ranges 0 and 1 | schematic and extraction | met |
| Stray IF tone, LO running at 0.1 GHz | at most 1 mV | 0.025 mV | ff_cold, range 1 | schematic and extraction | met |
| IF gain at 5 over 15 MHz, through the model | -0.4 to 1.5 dB | 0.03 to 0.46 dB | ff_cold, ss_hot | model from the schematic amplifier | met |
| Comparator input at balance | at most 0.1 fF | 0.61 fF (0.69 fF with the LO shifted) | ss_cold and ss_hot, range 1 | schematic and extraction | missed, pending |
| Decision noise, rms (estimate) | at most 0.05 and 0.13 fF | 1.09 and 1.58 fF | ff_cold | schematic and extraction | missed, pending |
| Decision offset, 3 sigma of 30 samples | at most 0.15 and 0.4 fF | 79 and 107 fF | ss_cold | schematic and extraction | missed, pending |

"Schematic and extraction" means the bridge and the mixer extracted and the
other cells schematic, with the trim bank merged as described above. The
whole run took 61 minutes on 8 cores and ended SIGNOFF OPEN: every row that
missed stands in signoff/pending with its reason, the drawn cells and the
crossed corners each ended SIGNOFF PASS, and the four planted faults of the
front end (two in circuits, one in the logic, one in the bank's schematic and
layout) and the bridge's layout fault were caught.

The search benches delay the cosimulated strobe by the routed logic's
clock-to-strobe latency at the slow corner (1.47 ns) at every corner, which
is 0.87 ns late at ff_cold, where the flow reads 0.60 ns. doc/model.rst
describes the model and its characterisation, doc/logic.rst the search logic
and its flow, and doc/records.rst the records that run on the model.

The rows on the reach, the half step, the strobe, the conductance shift, the
comparator's zero, the decision's noise and offset, and the stray tone are the
design's own, from the design review (doc/design_review.rst). The decision
path does not yet close its residual budget on a chip with noise and
mismatch: doc/decision_path.rst gives the budget, and the three plans that were
reviewed and not built. signoff/pending lists every row and part still open,
with its reason.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins and the
operating conditions, every row with its least, typical and greatest figure
over the corners, and the plots. `make datasheet` remakes its tables and plots
from the whole run in build/signoff (RUN=), with a schematic run beside it
where SCHEMATIC= names one.

## Blocks

| Cell | Ports | What it does |
|---|---|---|
| drive_buffer | clk dp dn vdd vss | Five-stage tapered inverter chains with cross-coupled pairs that align dp and dn |
| bridge | dp dn sense ref outp outn range vdd vss | Four 200 fF arms and four 200 fF couplings, 50 kohm discharge on each arm node, and dummy loads sized to the arm nodes, with range switches |
| trim_bank | ref floor t0 t1 t2 t3 t4 t5 round range vdd vss | Binary bank of 2.54 fF unit cells on 0.6 um bottom-plate switches, a second set and 26 fixed units for range 1, half-step elements for round, and on floor a replica of every element with its switch off |
| mixer | rfp rfn lop lon ifp ifn vss | 0.8 kohm input resistors ahead of a 16 um NMOS quad, whose IF side is the amplifier's summing nodes |
| lo_buffer | clk lop lon vdd vss | The drive buffer's topology, sized for the quad's gates |
| if_amp | inp inn outp outn vdd vss | Fully differential two-stage Miller amplifier, R_f 12.5 kohm with 0.22 pF, continuous-time CMFB, constant-gm bias with start-up |
| comparator | inp inn clk out vdd vss | 24 kohm and 0.71 pF low-pass at 9.5 MHz, StrongARM latch and SR latch |

ip/bilharm.sp wires the seven cells with estimated wire loads, and floor to
sense. rtl/balance_search.sv is the search logic, which runs inside ngspice
through d_cosim and Icarus in the search benches. It synchronises start and
reset and runs on the kit's clock gate, which stops it when no search runs
(doc/logic.rst). Its self-checking bench sar_tb runs around the real-number
model, and `make sar-flow` takes it through the kit's OpenROAD flow at
100 MHz and times it at the slow and fast corners.

## Drawn cells

The bridge, the trim bank and the mixer are drawn by klayout.db scripts in
layout/ with the kit's PCells (`make layout`). Each has a kind analog
configuration with the four corners, whose row runs on the Magic extraction,
and each passes DRC and LVS in CI.

| Cell | Size | Configuration | Row | Limit | Worst, extracted |
|---|---|---|---|---|---|
| bridge | 109.0 x 182.7 um | signoff/bridge.toml | imbalance with equal sensor and reference, referred to sensor capacitance | at most 0.1 fF | 0.035 fF, ss_hot, range 0 |
| trim_bank | 23,348 um2 | signoff/trim_bank.toml | DNL at the carries 15/16, 31/32 and 47/48, in steps | at most 0.05 | 0.023, ff_cold, range 1, carry 31 to 32 |
| mixer | 10.3 x 72.9 um | signoff/mixer.toml | difference between the two LO phases' rf-to-if resistance, wiring included | at most 2 ohm | 0.007 ohm, ss_hot |

`make layout-png` draws doc/bridge_layout.png, doc/trim_bank_layout.png and
doc/mixer_layout.png from the built GDS. signoff/crossed.toml judges the IF
amplifier's two loops at six crossed corners as well.

## Use

Two commands set up and check everything on a machine with the tools below:

    make demo    # range 0 at tt: the sensor step and the conversion at 0.1 and 2 GHz, plot in build/demo
    make test    # the Python and logic tests, then signoff run on every configuration in signoff/

`make test` runs the drawn cells' configurations first and ends with the front
end's verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending, which names what is not
built or not met yet, with the reason. `make demo` takes about 7 minutes.

Records too long for CI are make targets, and their results stand in
doc/records.rst:

    make crossed            # each block's shortest bench at six crossed corners
    make search-mismatch    # the whole search on 10 mismatch samples a range at ss_cold
    make conv-phases        # the harmonic ratios at ss_hot over the LO's start phase, 0.1 and 2 GHz
    make -j search-sweeps   # the search on the model at each corner: ends, beyond them, carries
    make noise-search RUN=build/signoff   # 1,000 searches on the model with offset and noise
    make model-1ghz         # the model against the transistors at a 1 GHz drive, tt, range 1

## Tools

The project needs signoff (the sign-off command installed on this machine,
`signoff help`, which runs Magic, netgen and KLayout's DRC itself), ngspice 45
with the IHP SG13G2 kit under $PDK_ROOT, KLayout with the kit's PCells, Icarus
Verilog 13, OpenROAD, Yosys and OpenSTA with the OpenROAD flow scripts for
ihp-sg13g2 under $FLOW_HOME (.ci/run takes /opt/orfs/flow where FLOW_HOME is
unset), and Python 3 with numpy, scipy, pytest and matplotlib (.ci/run and
the Makefile install the Python packages from PyPI). The measurement code in
bilharm/ uses numpy and, for the Debye fit, scipy. model/characterise.py fits
its block simulations with scipy, and matplotlib draws the demo's plot and the
datasheet's. Each coherent
200 ns spectrum line is the exact Fourier integral of the straight lines
between the simulator's time points, which equals the FFT bin of that
waveform, and the sharp edges of the switched waveforms alias nothing.

## Layout of the repository

| Folder | Holds |
|---|---|
| ip/ | one SPICE subcircuit a cell, and the top cell bilharm.sp |
| rtl/ | balance_search and its d_cosim wrapper |
| flow/ | the flow's configuration, constraints and script for balance_search |
| benches/ | one ngspice deck a bench, with shared parts in benches/parts/ |
| bilharm/ | the Python measurement code that each deck's post runs, the bank's merger and the demo's plot |
| layout/ | one klayout.db script a drawn cell, and the PNG plotter |
| tests/ | pytest tests, Icarus benches (tests/rtl/), planted faults (tests/faults/) |
| signoff/ | the configurations, the locked limits and the pending list |
| records/ | the configurations of the records that CI does not run |
| doc/ | decision path, design review table, design notes, the search logic and layout pictures |
