Design notes
============

Failures met while building the front end, each with its cause and the fix.
The figures come from ``signoff sim`` runs of the named bench on the schematic,
at tt unless a corner is named, made while the design changed. The scratch
decks behind the dev-bench figures are not kept.

Mixer and harmonic ratios
-------------------------

**Third-harmonic ratio near -6.5 dB at 2 GHz.** The first mixer had 40 um
switches (81 ohm at ss_cold) with the 0.8 kohm input resistors behind them, in
the IF amplifier. ``conv`` gave h3_ratio -6.5 dB and h5_ratio -7.5 dB at 2 GHz,
and -8.9 dB at 0.1 GHz. A dev bench with ideal virtual grounds behind the
resistors gave the same, so the IF amplifier was not the cause. Ideal switches
gave -9.7 dB, and 50 fF added at the switches' IF side brought -7.9 dB back.
The switches' own junction and channel capacitance at the IF side is
commutated between the two RF nodes every LO half period. Its charge acts like
a sampling mixer, which converts every harmonic with equal weight and pulls the
ratios toward 0 dB. Narrower switches helped (8 um: -9.1 dB) but cost gain.
The fix moves the input resistors ahead of the switches, into the mixer cell,
so the switches' IF side sits on the amplifier's summing nodes. Commutated
capacitance there only sees the virtual ground's small swing. With 16 um
switches ``conv`` gives -9.6 dB at 0.1 GHz.

**Gain lost to the narrower switches.** Raising the switches' resistance
relative to the 0.8 kohm input resistors cost conversion gain, so R_f went from
8 to 10 kohm (gain 12.5) with 0.16 pF across it for the same 100 MHz pole, and
the level-shift shunts from 11.2 to 14 kohm to keep the summing nodes at 0.35 V.

**Third-harmonic ratio above -9 dB with the LO's edges on the drive's.** At a
0.1 GHz drive and a 5 MHz offset the LO's edges fall at only 21 places in a
drive cycle, 0.476 ns apart. ``conv`` ran two start phases a quarter LO period
apart. That is five of those spacings, so both runs put the edges at the same
places, and none of them on a drive edge. With the LO's rising edges on the
drive's (lo_delay 0) h3_ratio read -8.92 dB at ss_hot in range 1, against
-9.13 dB at the bench's two phases, and -8.92 dB again with the LO's rising
edges on the drive's falling ones (lo_delay 5 ns). ``conv`` now runs lo_delay 0
as a third window at every corner.

Dev decks at ss_hot in range 1 (the conv deck's code 8 and sensor at eps 40)
replaced one part at a time. Each reads lo_delay 0, then 0.1 ns:

- an ideal LO with 12 ps edges, -8.98 and -9.15 dB;
- the LO buffer's last two stages twice as wide, -9.15 and -9.06 dB, so the
  worst start phase moved and the level stayed;
- an ideal amplifier (R_f and C_f around a differential gain of 10,000),
  -9.55 and -9.75 dB, and the same with 0.55 pF added on each summing node;
- the real amplifier with 1 pF between the summing nodes, -8.58 dB, and with
  10 pF, -7.75 and -7.96 dB, the fundamental's gain 0.3 and 0.7 dB higher.

The start phase moves the ratio by about 0.2 dB with any amplifier, and the
real amplifier lifts it by about 0.6 dB at this corner. With the LO running,
the summing nodes are far from a virtual ground near the LO frequency and its
harmonics, where the amplifier has little loop gain, and the input pair's
0.5 pF gate is most of their load. The plan held that capacitance after R_in
leaves the ratios alone. It does so only behind an ideal amplifier, and here
more of it lifted the ratio. ``ifamp_stab`` drives the mixer's input from a
voltage source, which R_in's 1 kohm damps, so it never showed the rise. The
feedback capacitor sets the summing nodes' impedance above the loop's
bandwidth. At lo_delay 0 it read -9.21 dB with 0.18 pF, -9.33 dB with
0.20 pF, -9.46 dB with 0.22 pF and -9.96 dB with 0.30 pF. A half-width input
pair read -9.14 dB and the pair at 0.13 um -9.02 dB, and both shrink the
pair's area, which sets its offset.

C_f went from 0.13 to 0.22 pF (a 58 MHz pole). On its own it failed, because
its 2 to 3 deg more lag at 5 MHz moved the strobe off the capacitive peak:
``search`` at ss_cold and ss_hot in range 1 read comp_zero 0.729 and
0.728 fF against 0.628 and 0.622 fF before, with the strobe 3.2 and 3.7 deg
off against 0.5 and 0.3 deg. The comparator's low-pass then went from 8.4 to
9.5 MHz, 3 deg less lag at 5 MHz, which gives the strobe back its place. It
first took a 21.0 kohm resistor (23.6 kohm before), which read the same
search figures, but the model bench's IF chain deck then met a singular
matrix at the IF amplifier's common-mode reference divider during gmin
stepping at ss_cold, which its characterisation refuses. The resistor stays
at 23.6 kohm and the capacitor went from 0.8 to 0.71 pF for the same corner.
``search`` at ss_cold and ss_hot in range 1 then reads comp_zero 0.615 and
0.611 fF with the strobe 0.1 and 0.5 deg off, ``search_shifted`` 0.569 and
0.688 fF against 0.571 and 0.721 fF, and the decision noise moved by +2.0 %
at most over every corner and range (``noise``, 1.042 to 1.582 fF against
1.024 to 1.569 fF). The model bench passes at every corner, and its fit of
the IF amplifier shows the damping: the pole pair's Q went from 0.79 to 0.56
at tt and from 0.68 to 0.49 at ss_hot. The offset rows read 3 sigma of 79.3
and 106.6 fF (30 samples at ss_cold, whole run of 4906e22) against 75 and
101 fF before, 6 % more. The offset bench strobes the latch through the
filter, so its smaller capacitor may show there, but that was not run down.
In the whole run of 4906e22 h3_ratio reads -9.46 to -9.93 dB at 0.1 GHz over
every corner, range and the bench's three start phases, worst at ss_hot in
range 1 with lo_delay 0, and -9.61 to -10.31 dB at 2 GHz. ``make
conv-phases`` (doc/records.rst) holds it over the LO's start phase.

Trim bank
---------

**Floating node in the half-step element.** Two unit capacitors in series, the
obvious half step, leave a node with no DC path, and ngspice warned of a
singular matrix. The element is now a unit capacitor over a 2.95 fF capacitor
to vss, with the middle grounded by the round switch. Grounded, it adds
C1^2/(C1+C2) of change, which is half a step, and the middle keeps a DC path
through the switch. ``coverage`` reads 0.52 and 0.50 of a step at codes 0 and
63 in range 0.

**Floor of the off cells.** Each off cell still shows about 0.27 fF through its
switch, about 37 fF for the whole bank. A replica of the bank at code 0 sits on
the sense arm, so code 0 balances an empty sense pin (-0.1 fF in ``coverage``).
The replica first lived in the bridge as one instance of 126 units, which
would not be drawn, extracted or matched like the bank. It is now part of the
bank cell, on its own floor pin, written instance by instance as the bank is.

**Top of range 1 lost to plate parasitics.** With 0.15 fF added from every
unit's bottom plate to vss (a scratch copy of the bank and replica standing in
for the drawn plates), ``coverage`` at ff_cold put code 63 of range 1 at
242.2 fF, 2.2 fF or 1.4 % of the span above full scale. Without it the margin
was 16.1 fF. Code 0 balanced near 0 fF in both ranges, so 80 fF of range 1
below air was never used. The reach rows now ask for 10 % of each range's
span beyond air and beyond full scale. The bank gained 26 units that range
switches onto ref, with their replica, so code 0 in range 1 sits near 52 fF at
tt. With the wider switches below, the smallest reach with the 0.15 fF is
15.3 % above full scale at ff_cold and 15.7 % below air at ss_cold, and the
smallest without it is 14.2 % below air at ss_cold, all in range 1.

**Half step read low in range 1.** ``coverage`` gave 0.44 of a step for the
half element at ss_cold in range 1, while the bank alone gave 0.50 at its
ref pin. The bridge's output is not a straight line in the sensor's
capacitance, and straight lines between sweep points 20 fF apart put a
balance up to 0.2 fF off, most where it falls mid-way between points. The
balance point now comes from an exact fit of the bridge's bilinear response
through the three nearest points, and ``coverage`` reads 0.495 to 0.499 at
every corner in both ranges.

**Half step that drifted over the corners.** The half element was a unit over
a 2.95 fF capacitor to vss, which tracked the unit only while the switch's
off junction stayed small beside the capacitors. With 0.6 um switches and a
1.4 um lower capacitor, scratch ``coverage`` runs with the 0.15 fF plate load
read 0.49 to 0.53 at ss_cold and 0.51 to 0.54 at ff_cold in range 0, before
the balance point was fixed. The lower capacitor is now a unit with a dummy
off switch beside it, so both sides of the middle carry the same junction and
plate as a unit, and the ratio stays at one half. The bank alone reads 0.499
at ss_cold in both ranges.

**Lossy reference above 1 GHz.** With 0.3 um switches (about 3.1 kohm at
ss_cold) the bank's loss tangent at ref at 2 GHz was 0.104 in range 0 and
0.108 in range 1 at code 63 (``bank`` at ss_cold). The switches are now
0.6 um, the widest that keeps the reach above with some room for the drawn
plates (0.8 um left range 1 only about 10 % at both ends). A second source
was the switches' gate overlap, which couples ref into the gate nets. A gate
net held through a resistance turns that into loss, and the minimum-size range
gate alone gave a loss tangent of 0.035 at code 0 and 2 GHz. Its pass gate and
pull-down are now 2 um. At code 63 and 2 GHz the loss tangent is now 0.046 in
range 0 and 0.053 in range 1 at ss_cold.

**What the model must carry.** The bank at ref is a capacitance that falls
with frequency and a loss tangent that grows with it, from the on switches'
resistance and from the gate nets. The floor pin stays near lossless (loss
tangent 0.0003 at 2 GHz). The table gives ``bank`` in range 1 as
capacitance in fF and loss tangent G/(wC), with every control through a kit
buffer, so the gate nets see a buffer's output resistance. A search at
100 MHz and a conversion at 2 GHz see the same code differently, by about
1.5 fF at code 63 at ss_cold, and more at the third and fifth harmonics.

========  ====  ===========  ===========  ===========  ===========  ===========
Corner    Code  0.1 GHz      1 GHz        2 GHz        6 GHz        10 GHz
========  ====  ===========  ===========  ===========  ===========  ===========
tt        0     132.0 0.002  131.7 0.022  130.8 0.042  126.3 0.095  122.6 0.134
tt        32    262.9 0.002  262.7 0.019  262.3 0.037  258.1 0.108  251.1 0.175
tt        63    389.7 0.002  389.5 0.019  388.9 0.039  383.3 0.115  372.8 0.190
ss_cold   0     139.9 0.003  139.4 0.028  138.1 0.052  132.3 0.118  127.1 0.170
ss_cold   32    285.0 0.003  284.7 0.025  283.8 0.050  276.2 0.146  263.5 0.236
ss_cold   63    425.5 0.003  425.1 0.026  424.0 0.053  412.9 0.157  392.8 0.258
ss_hot    0     141.3 0.003  140.6 0.031  139.1 0.057  132.7 0.127  126.7 0.183
ss_hot    32    285.7 0.003  285.3 0.029  284.3 0.057  274.5 0.166  258.7 0.267
ss_hot    63    425.7 0.003  425.2 0.030  423.7 0.061  409.2 0.180  383.7 0.294
ff_cold   0     123.2 0.002  122.9 0.018  122.3 0.034  118.8 0.080  115.8 0.110
ff_cold   32    240.3 0.001  240.2 0.014  240.0 0.027  237.6 0.079  233.8 0.129
ff_cold   63    353.8 0.001  353.7 0.014  353.4 0.028  350.6 0.083  345.3 0.138
========  ====  ===========  ===========  ===========  ===========  ===========

Range 0 follows the same pattern at about half the capacitance. At code 63
its loss tangent at 2 GHz is 0.034 at tt, 0.046 at ss_cold, 0.052 at ss_hot
and 0.025 at ff_cold, and 0.16 to 0.24 at 10 GHz. The floor pin reads
78.8 fF at tt, 81.0 at ss_cold, 82.6 at ss_hot and 75.6 at ff_cold.

What remains is mostly the on switches' channel. Wider switches would cost
reach, and a decoupling capacitor on each gate net inside the bank would take
out the part set by the driving buffers (about two thirds of the loss at code 0
with kit buffers in ``bank``).

**Operating point lost at ss_cold in range 1.** The range 1 cells first had a
range switch and a bit switch in series. With the range switch on and the bit
switch off, the node between them and the plate above it were held only by the
on switch's gate leakage against the off switch's subthreshold current, which
is femtoamperes at -20 C. Every other ``coverage`` point at ss_cold fell back to
a transient operating point, and the balance points zigzagged. Each range 1
cell now has a single switch gated by a minimum-size AND of its bit and range,
so every off plate sits on one off drain, as in range 0. The range 1 step came
out at 4.5 fF at tt, twice the range 0 step, where the series switches had
given 4.0 fF.

**Range gate with a floating node.** The first range gate was a NAND and an
inverter. With both inputs low the node between the NAND's series NMOS was
held only by leakage. The gate is now a pass gate that hands the bit on while
range is high, a pull-down that holds the output low while range is low and an
inverter for range_b, so every node has a driven path in every state. The
``coverage`` logs at ss_cold in both ranges hold no singular-matrix message.
Each of their operating points still starts dynamic gmin stepping, which
completes. That part is not the bank's, because a deck of two kit buffers in
series at ss_cold needs it too, and so does the IF amplifier alone at tt. The
bank alone, with ideal sources on its inputs, converges directly at ss_cold
in both ranges with codes 0 and 63.

Trim bank layout
----------------

The bank is drawn by ``layout/trim_bank.py`` as an array of 12 by 13 unit
tiles inside a ring of dummy units, with the floor replica as the same array
mirrored beside it. Each tile holds a unit's plate over its own switch, whose
drain climbs to the plate through a via stack and whose gate reaches a Metal2
track of its net. The rows pair up into six double rows, the lower row
flipped, so that the two plates of a column face each other 0.5 um apart
across their shared vss rail. Both belong to the same gate, and one
TopMetal1 strap covers both rows' MIM pads. The centre row holds bit 0, six
range units and a half element at each end, under its own strap. A
TopMetal2 bus over the second last column joins the seven straps, and the
ring is on vss all round. ``signoff run signoff/trim_bank.toml`` judges the
DNL of the extracted bank in ``bank``. All figures in this section come from
the extraction: loads are summed over the netlist that ``signoff extract
signoff/trim_bank.toml`` writes, step and DNL are from ``bank``.

======================================  ===========  ===========
Load on the arm nodes (fF)              Previous     Double rows
======================================  ===========  ===========
ref to vss and substrate                62.5         27.5
ref to the gate tracks                  23.0         9.2
floor to vss and substrate              85.1         36.7
ref or floor to its own units' plates   44.7         41.5
======================================  ===========  ===========

The plates' part switches with the units and adds to them. At code 0 in
range 0, ``bank`` reads 151.0 fF on ref at ff_cold, where the previous
drawing read 226.4 fF.

**Plates that coupled to their neighbours.** The first array had tiles
2.9 um wide, which left 0.45 um between bottom plates. Each plate coupled
about 0.75 fF to the plates beside it. An off plate next to an on plate sees
that coupling as floor, and next to an off plate it does not, so the floor
moved with the code and the DNL reached 1.01 steps at ff_cold in range 0.
Vss lines on Metal5 0.24 um from the plates cut the DNL to 0.20 but doubled
the plates' load, and the step fell to 1.54 fF at tt in range 0, which left
the top of range 1 at ff_cold near 204 fF against the 256 fF that the reach
row asks for. The tiles then became 4.4 um wide with a thin vss line half-way
between plates, a vss line between rows, and TopMetal1 over the whole plate.

**Plates with different surroundings.** With the lines in place the DNL was
still 0.09 steps. Rows carried only the gate tracks of their own bits, and
bit 5 sat in the outer rows, so the bits' plates saw different wiring, a few
aF apart per plate. Every row now carries a track of every gate net, and the
units are spread so that each bit holds its share of edge and central
places. That gave 0.054 steps at ff_cold in range 1. The rest was the
remaining 0.02 fF between side-by-side plates. Units were put in side-by-side
pairs of one gate, placed by a seeded search, and the largest DNL came to
0.047 steps (ff_cold, range 0, the carry from 31 to 32).

**Arm nodes loaded by the TopMetal1 stripes.** That drawing put 85.5 fF from
ref and 85.1 fF from floor on everything but their units' plates, which cut
the bridge's output per fF by about 40 %. Most of it was TopMetal1. In the
extraction each edge of a strap carries about 35 aF/um to the substrate
whatever lies below it: a lone strap 20 um long and 1.64 um wide extracts at
1.80 fF, and still at 1.13 fF with Metal5 reaching 5 um past both edges. A
vss line under a strap adds about 0.15 fF for every 1.64 um of strap that
crosses it. These test structures, and the drawing with ref-tied lines below,
were extracted by Magic with the kit's rules outside signoff. Stripes cut to the 1.64 um minimum gave 69.4 fF on ref. One strap
over two facing rows halves the edges, but with the vss lines still under it
ref read 72.3 fF, 0.37 fF for each crossing. Lines tied to ref instead read
60.6 fF, and moved about 0.29 fF of each plate's load from vss to ref, which
would raise the step by about a fifth, more than range 1's reach below air
can take. Without lines between side-by-side plates ref read 52.0 fF at
4.4 um tiles. The tiles are now 3.4 um wide, since without a line a wider
tile only lengthens the straps, and the ring's right column, which carried
ref under the old bus, is on vss with the bus on TopMetal2. Ref and floor
each read 36.7 fF.

**DNL with plates side by side and no line.** Neighbouring plates now couple
up to 0.16 fF, about eight times the residue through the old lines. We model
the extracted bank as a capacitance network, with on plates grounded and
0.35 to 0.7 fF of switch under each off plate. It gave the previous drawing's
DNL within 0.01 step of ``bank`` at ff_cold. A placement drawn at random
under the centroid rule read up to 0.89 step in that model. A seeded search
over the column pairs, on the model taken to second order in the plates'
states, brought the model to 0.011 step, and ``bank`` reads 0.023 step at
worst (ff_cold, range 1, the carry from 31 to 32). The model and the search
are scratch scripts and are not kept.

=========  ===================  ===================
Corner     Range 0 (step)       Range 1 (step)
=========  ===================  ===================
tt         0.019                0.019
ss_cold    0.014                0.017
ss_hot     0.015                0.018
ff_cold    0.023                0.023
=========  ===================  ===================

**DRC and LVS on the way.** The two rows of a double row first had a row of
substrate contacts each on their shared rail, 0.14 um apart (Cnt.b), so the
shared rail now has one row in its middle. The ring's top plates first
floated, because their TopMetal1 bar reached no vss, and LVS found two
extra nets. Every ring unit now has a TopVia1 onto its own plate. The second
half element first sat in a double row, where its lower unit's vss pad
needed a notch in the strap, and the notch left TopMetal1 1.45 um wide
(TM1.a), so both half elements now sit at the ends of the centre row.

**Step.** With no vss lines beside them the plates' floor fell, so the step
rose from 1.899 to 2.108 fF at tt in range 0 and from 1.701 to 1.899 fF at
ff_cold.

**Reach on the extraction.** Each drawn plate carries about 0.50 fF of
wiring to vss and the gate tracks (0.9 fF in the previous drawing, 0.15 fF
in the scratch check), and 0.27 fF more to ref, which adds to the unit.
``coverage`` was run by hand on a scratch copy of ``signoff/bilharm.toml``
that takes the bank from its layout, with the bench's ``xwsense`` and
``xwref`` set to zero, since the extraction holds that wiring already. The
smallest reach is 11.7 % below air at ss_cold in range 1, where the larger
step lifts code 0, and 25.6 % above full scale at ff_cold. The half step
reads 0.465 to 0.478, against 0.50 on the schematic, because the half
element's middle node carries two plates and the Metal4 between them.

=========  =====  ===========  ============  ==========  ===========  ==========
Corner     Range  Code 0 (fF)  Code 63 (fF)  Step (fF)   Reach (%)    Half step
=========  =====  ===========  ============  ==========  ===========  ==========
tt         0      -0.22        132.6         2.108       60.4, 105.2  0.478
tt         1      55.8         312.2         4.071       15.2, 45.1   0.466
ss_cold    0      -0.28        146.0         2.322       60.6, 132.0  0.478
ss_cold    1      61.2         344.4         4.494       11.7, 65.2   0.467
ss_hot     0      -0.32        145.4         2.312       60.7, 130.7  0.477
ss_hot     1      60.9         342.9         4.476       12.0, 64.3   0.466
ff_cold    0      -0.17        119.5         1.900       60.3, 79.1   0.477
ff_cold    1      50.4         280.9         3.659       18.5, 25.6   0.465
=========  =====  ===========  ============  ==========  ===========  ==========

Reach is given below air, then above full scale, as shares of the span.

Measurement
-----------

**Windows that did not line up.** The first step measurement compared phasors
of two windows 260 ns apart, which is not a whole number of 200 ns beats, and a
test with a known 20 mV change read 25.5 mV. Phasors are now referred to time
zero, so any two windows compare directly.

**A run refused for a repeated time stamp.** At ss_cold with a 2 GHz drive in
range 1, conv's post refused its run with "time does not rise" (whole run of
4906e22). wrdata prints time to ten digits, and three simulator steps near
120.5 ns had printed as one stamp. Dropping the repeats would have drawn a
step as a ramp over the point before it, and the closed form of a segment's
integral cancels for segments far shorter than a period. Each segment is now
summed from the series of its integral where it is short, so a repeated
stamp is an exact vertical step, and time that falls is still refused. The
post then read h3_ratio -9.857 dB there. The 184 posts of the whole run of
2145885, rerun with the series, print exactly what they printed there.

**Aliasing of sharp edges.** Resampling the transient on a uniform grid before
an FFT aliased the edges of the switched waveforms, and an ideal mixer read
-9.75 dB instead of -9.54 dB for the third harmonic. The phasor is now the exact
Fourier integral of the straight lines between the simulator's points.

Simulation time
---------------

**2 GHz transients too slow.** Gear integration with reltol 1e-4 and a 5 ps
maximum step took about 2.6 ms a point and 330 points a nanosecond, some 16
minutes for one 260 ns run. The default trapezoidal method with reltol 1e-3
and a step of a 25th of the drive period needs a third of the points, about 5
minutes a run at 2 GHz.

**Bank written unit by unit.** The drawn bank gives every unit its own
plate, so the schematic must too, or LVS cannot match it. That is 624
devices in place of 68 instances with a multiplier, and every bench
that holds the bank slows down. ``coverage`` at tt in range 1 took 42.5 CPU
seconds against 16.5 with the multiplied bank, and one ``search`` run at tt in
range 1 took 34 CPU minutes.

Drive and LO buffers
--------------------

**Slow predriver.** A four-stage chain gave internal edges near 100 ps at
ss_cold and 51 to 88 ps at the bridge. Five stages with a fanout near 2 into
the last one, and no alignment pair at the last node, gave 38 ps.

**Duty moved by small resizes.** The mean delay of the two paths is set by how
well the pass gate that replaces the first inverter matches that inverter, so
0.2 um changes there moved the duty by 2 to 18 ps. The pass gate and first
stage were trimmed at ss_cold and 2 GHz, and the stage 4 and 5 P/N ratios
(2.45 and 2.5) set the remaining skew under 1.5 ps.

**LO buffer sized for the wrong load, twice.** The LO buffer was first sized
for the 40 um quad, which left it four to five times oversized after the
switches shrank, with edges faster than needed (faster LO edges raise the
harmonic ratios). It was scaled down for 8 um switches and then up again for
16 um ones. Making the last stage larger gave less and less, because its own
drain capacitance matches the quad's gates, so stage 4 doubled as well. Edges
are now 26 ps at tt and 37 ps at ss_hot, and the buffer takes 0.85 mW at 1 GHz.

**Drive power over budget.** Edges under 40 ps into about 275 fF at wcs need an
output stage whose own gate load matches the bridge's, so the driver takes
3.56 mW at 1 GHz against 2.4 mW planned. The total stays under 14 mW.

IF amplifier
------------

**No break point for the loop gain.** R_f and the CMFB are inside the cell, and
ngspice cannot probe inside a subcircuit from the deck. Small rsil gate
resistors (6 ohm) at the input pair and the CMFB input are the break points of
``ifamp_stab``, which injects across them.

**Noise against stability.** A 1000 um input pair lowered the amplifier's noise
but, with the LO stopped, its 3 pF of gate against R_f and the shunts made a
pole near 10 MHz and left 40 deg of margin. A 600 um by 0.2 um pair and a 500
ohm zero resistor restored the margin, at about 2.9 nV/rtHz of amplifier noise
against 1.5 planned.

**Output common mode 57 mV off.** The nominal PMOS load current was above what
the second stage carried and the CMFB gain was too low. A load mirror ratio of
8 and a four times wider CMFB pair left 2 mV.

**Live-bias check.** A fixed current for the live state failed at ss_cold,
where the constant-gm current is 29 % low, so ``startup`` checks gm times R of
the bias device against 1 instead.

Comparator and logic
--------------------

**Metastable latch at the operating point.** The symmetric SR latch stopped
``.ac`` with too many iterations, so the low-pass corner is read from a step
response in a transient.

**Beat lost on an unknown LO sample.** In Icarus an x on the sampled LO at a
beat made the edge detector x on two cycles and the beat was missed. A flag set
by a low sample and cleared by the beat now delays the beat by a cycle instead.

**Comparator inputs the wrong way round.** The first whole-chain search ran to
code 63 with at_limit set, because the comparator's input at the strobe fell by
0.37 mV/fF as the sensor grew. The IF's sign at the strobe follows the mixer and
the strobe's phase, so the top cell now takes ifn on the comparator's positive
input, and comp is high while the sensor is above the reference.

**The logic cannot be restarted.** After ``reset`` the Icarus process behind
d_cosim refused to run again, so the search bench runs its three searches as
segments of one transient, each opened by a reset and a new start.

**XSPICE tightens the step.** The event-driven devices cut trtol from 7 to 1,
and the first search run hit the 30-minute limit. ``set xtrtol=7`` restores it
for the analog part, and a maximum step of 0.5 ns in place of 50 ps took a run
of three searches from about 26 to 17 CPU minutes. Both steps gave the same
figures at tt in range 0, the one point where both were run.

**Strobe 29 deg late.** With the strobe 12 half cycles after the registered
beat, it landed 16 ns past the capacitive peak at the comparator's input. Nine
half cycles put run 1 within 2 deg, but run 2, with the LO half a drive cycle
later, is detected one half cycle later again, so eight half cycles split the
difference (about -8 and +2 deg expected at tt).

**Strobe 10.2 deg off at the slow corners.** With eight half cycles the
search's run with the LO on the drive edges read -8.3 deg at tt and -10.2 deg
at ss_cold, while the run with the LO half a drive cycle later read 0.1 to
2.6 deg. The two runs sit 9 deg apart, because the beat is found on a 10 ns
clock, so no half-cycle count centres them. The comparator's low-pass went
from 10.2 to 8.4 MHz, which adds about 4.7 deg of lag at 5 MHz, and the strobe
moved to nine half cycles.

**Strobe 12.5 deg late with the LO shifted.** After the IF amplifier's zero
and feedback changed, the search with the LO half a drive cycle later read the
strobe 12.5 deg from the capacitive peak at ff_cold in range 1 (whole run of
commit 285f0c6). The beat was registered on the rising clock edge alone, so it
could be found up to a whole drive cycle, 18 deg of the beat, after the LO and
the drive lined up. Half a drive cycle on, the LO has turned half a cycle plus
half a beat step, so the inverted LO sampled on the falling edge continues the
beat at twice the rate. The logic now samples it too and strobes half a cycle
earlier when the beat had already begun at the falling edge before the
registering one, which leaves 9 deg of uncertainty. ``search_shifted`` at
ff_cold in range 1 then read 3.5 deg, and ``search`` at ss_cold in range 0
read 3.0 deg as before, since that run registers in the late half
(``signoff sim signoff/bilharm.toml search_shifted --corner ff_cold --at
range=1``, and ``search --corner ss_cold --at range=0``). The Icarus bench now
runs the LO at five offsets within the clock cycle and holds the strobe's lag
to half a cycle of spread.

**A wrong decision that was the simulator's.** At ss_cold in range 0 the
search ended 6.40 % off (whole run of commit 285f0c6), because its third
decision kept a bit with -0.36 mV at the latch's input. A deck of the
comparator alone at ss_cold, strobed on +3.2 mV and then on a small input,
repeats it with the search bench's 0.5 ns maximum step: the latch keeps its
last decision for -0.36 and -0.1 mV. With reltol 1e-5 and a 20 ps step it
decides every case correctly, and with reltol 1e-3 a 0.2 ns step resolves
0.1 mV and a 0.1 ns step 30 uV, in both orders. The regeneration takes a few
ns after the strobe, and steps of 0.5 ns lose the small difference at its
start. The search benches now run with a 0.1 ns maximum step, and at ss_cold
in range 0 ``search`` reads 1.93 % and ``search_shifted`` 1.78 % (``signoff sim
signoff/bilharm.toml search --corner ss_cold --at range=0``). A run took 12
and 6.7 minutes, about as long as with the 0.5 ns step.

**Noise deck left behind by a bank change.** The ``noise`` deck sums the bridge
side's contributions device by device, and still named the series range
switches after the bank moved to single switches. Every run stopped on the
missing vectors, as the deck is written to, and the lists were brought up to
date.

**at_limit at code 0.** With round high for the last strobe, code 0 flagged any
sensor in the lower half of the first step. When the final code is 0, round now
stays low for that strobe, so at_limit fires only beyond half a step. At code
63 the bank has no level above 63.5, so there at_limit fires for any residual
above the last level.

Bridge and mixer layout
-----------------------

Both cells are drawn by short klayout.db scripts, ``layout/bridge.py`` and
``layout/mixer.py``, and each has its own kind analog configuration
(``signoff/bridge.toml``, ``signoff/mixer.toml``) whose row runs on the Magic
extraction. The pictures ``doc/bridge_layout.png`` and ``doc/mixer_layout.png``
are generated by ``make layout-png``.

The bridge is a 4 by 2 array of 11.5 um MIM units inside a ring of shorted
dummies tied to vss. The sense arm (as, cs) and the reference arm (ar, cr) lie
on the two diagonals of the inner columns and the dummy arms on the outer
columns, so every arm has its centroid at the middle of the array. The whole
cell is mirror-symmetric about its vertical axis, which maps dp to dn, sense to
ref and dump to dumn. The mixer's quad is a 2 by 2 array with the phases on
the diagonals, so either mirror of the quad swaps lop and lon.

**The mixer misses the planned 100 ohm switch.** The architecture plans under
100 ohm a switch at ss_cold. The 16 um switches that fixed the third-harmonic
ratio give 88.9 ohm at tt, 213 ohm at ss_cold, 185 ohm at ss_hot and 55 ohm at
ff_cold on the schematic (a first version of ``mixer_path`` that probed the
internal nodes). The gain rows are met with that value, so the mixer's own
row holds the other half of the plan instead, that the two LO phases are
equal. It is judged with wire resistance extracted.

**Sense and ref unequal at the crossing.** The two arm nodes must cross once
in the middle gap, and a crossing cannot be mirror-symmetric. The first
crossing took ref down to Metal2 for 3.8 um, and ``bridge_balance`` read 0.107
to 0.131 fF on the extraction at the four corners against 0.1 fF, with 0.20 fF
more from ref to vss than from sense. A Metal4 hop of 2.2 um for ref brought
that down to 0.010 fF, but the same hop on the dummy arms' crossing left dumn
0.068 fF above dump, and the row read 0.037 to 0.054 fF. A shorter hop alone
was worse (0.067 and 0.088 fF on the hopping nets), because its two via stacks
most likely outweigh the higher layer. Now each net leaves Metal3 once, one turning on
Metal2 under the other's Metal4 hop, with two via stacks each. Sense is
0.054 fF above ref and dump 0.039 fF above dumn, and since both
crossings are drawn the same way round, the two residues largely cancel
between outp and outn. The row reads 0.017 to 0.027 fF.

**Magic drops the poly resistors' body capacitance.** The body of each rsil
and rppd is extracted as a floating net with its capacitance to vss (7.4 fF
for each 57 um rsil, about 0.2 fF of coupling from each rppd to its arm node),
so the extracted netlist does not load the resistor ends with it.

Decision path and its rows
--------------------------

**comp_zero read the decision against the wrong slope.** The search post
referred the comparator's input at the strobe to fF by the known step's 5 MHz
phasor alone, while the latch sees the whole waveform, harmonics included. At
tt in range 0 it read 0.064 fF, and a study of the same waveform found the
decision's zero 0.23 fF from the balance. The post now divides by the step's
whole change at the strobe's phase of the beat, from window B, and the same
run reads 0.24 fF. ``comp_slope_mv_ff`` is still the 5 MHz slope.

**Noise deck names and referral.** The noise deck summed the bridge side's
devices by name, which extraction renumbers, and referred the IF chain's noise
through an ideal 2/pi. It now takes totals only, so the drawn cells' netlists
read alike, and refers the IF noise through the conversion measured in a
transient of the whole chain at 100 MHz, which is 0.95 of 2/pi times the held
gain at tt. The bridge term is now the whole noise at the mixer input at
1 GHz, 3.0 nV/rtHz at tt where the bridge's own devices gave 0.37 nV/rtHz at
ss_hot, so the row reads about 0.3 nV/rtHz higher than before (11.1 nV/rtHz
at tt in range 0, ``signoff sim signoff/bilharm.toml noise --corner tt``).

**A first attempt to slope the decision by AC alone.** The first decision-noise
referral took the bridge's AC output for 1 fF and 2/pi of the held gain to the
comparator, and read 0.59 mV/fF at tt in range 0 where the search's own strobe
saw 0.42 mV/fF, because a current source at the sense node stands for an
imbalance that a sensor capacitor to ground does not make. The bench now takes
the slope from a known sensor step in a transient with the clocks running
(0.408 mV/fF at tt in range 0).

**Two plans for the decision path, neither built.** The residual budget of
doc/decision_path.rst does not close on the first cut: its decision noise is
0.66 fF rms in range 0 at tt, its offsets reach 24 fF sigma, and its harmonic
bias 0.24 fF at tt. A synchronous integrating demodulator was planned and
reviewed before it was built (DR27 to DR37), and failed on a double-counted
latch offset and a common mode that nothing held. A split-window demodulator
with two search passes followed, studied with prototype decks and reviewed
again (DR38 to DR47), and failed on a common-mode loop that holds only the
average of its four capacitors. Both are recorded in doc/decision_path.rst.

**The search on a chip with mismatch.** ``make search-mismatch`` ran the
whole search (the ``search_shifted`` deck, one segment) on 10 fixed-seed
mismatch samples in each range at ss_cold, on the schematic, on 2026-12-20,
with the decision path of the first cut and the trim bank of the first cut.
Only 2 samples of 10 in each range end within 4 %; the
residuals, signed and as a share of the range's step, follow. They are the
offsets of the IF amplifier and the StrongARM, which no bench saw before,
and which the offset rows now judge. The record ran with the 0.5 ns maximum
step that loses latch inputs under about 0.4 mV (see "A wrong decision that
was the simulator's"), which is small against these offsets; it has not been
run again with the 0.1 ns step.

.. list-table::
   :header-rows: 1

   * - Range
     - Sample
     - Code
     - round
     - done
     - at_limit
     - Residual (%)
   * - 0
     - 1
     - 9
     - 1
     - 1
     - 0
     - +42.91
   * - 0
     - 2
     - 13
     - 1
     - 1
     - 0
     - +21.00
   * - 0
     - 3
     - 28
     - 1
     - 1
     - 0
     - -50.49
   * - 0
     - 4
     - 17
     - 1
     - 1
     - 0
     - +1.04
   * - 0
     - 5
     - 21
     - 1
     - 1
     - 0
     - -16.39
   * - 0
     - 6
     - 9
     - 1
     - 1
     - 0
     - +44.74
   * - 0
     - 7
     - 27
     - 1
     - 1
     - 0
     - -45.68
   * - 0
     - 8
     - 32
     - 1
     - 1
     - 0
     - -64.64
   * - 0
     - 9
     - 18
     - 1
     - 1
     - 0
     - -1.80
   * - 0
     - 10
     - 8
     - 1
     - 1
     - 0
     - +45.93
   * - 1
     - 1
     - 20
     - 1
     - 1
     - 0
     - +17.38
   * - 1
     - 2
     - 22
     - 1
     - 1
     - 0
     - +9.31
   * - 1
     - 3
     - 33
     - 1
     - 1
     - 0
     - -22.46
   * - 1
     - 4
     - 25
     - 1
     - 1
     - 0
     - +0.24
   * - 1
     - 5
     - 27
     - 1
     - 1
     - 0
     - -5.53
   * - 1
     - 6
     - 20
     - 1
     - 1
     - 0
     - +17.97
   * - 1
     - 7
     - 31
     - 1
     - 1
     - 0
     - -17.72
   * - 1
     - 8
     - 35
     - 1
     - 1
     - 0
     - -26.95
   * - 1
     - 9
     - 25
     - 1
     - 1
     - 0
     - +0.87
   * - 1
     - 10
     - 19
     - 1
     - 1
     - 0
     - +18.99

Crossed corners
---------------

``make crossed`` ran each block's shortest bench once at six crossings of the
locked corners (sf and fs at -20 C and 1.08 V with wcs passives; ff at 85 C
and 1.08 V with bcs passives; ss at -20 C and 1.32 V with wcs passives; ss at
-20 C and 1.08 V with bcs passives, and ff at -20 C and 1.32 V with wcs
passives), on the schematic, on 2026-12-20. The benches were coverage,
ifamp_stab, startup, offset without mismatch, noise, step at 1 GHz and conv at
2 GHz, the last two in range 0.

**IF amplifier short of margin with slow transistors and best-case
passives.** At ss_bcs the differential loop read 58.0 deg against 60 and
h3_ratio -8.88 dB at 2 GHz against -9, the one corner where either missed. The
bcs rsil zero resistor fell with the Miller capacitor while the slow second
stage's 1/gm rose, which pulled the compensation zero down. A longer zero
resistor, 700 ohm in place of 500, gave 65.8 deg at ss_bcs and 72.3 to
90.3 deg at the locked corners, and h3_ratio at ss_bcs went to -9.44 dB. A
larger Miller capacitor (2.0 pF) was tried first and cost a degree. The
amplifier's two loops are now judged at the six crossed corners at every
landing (signoff/crossed.toml). Every other row held at every crossed corner,
apart from the decision noise, which misses everywhere. These runs used the
first cut's trim bank and IF amplifier. After the bank was redrawn,
``coverage`` ran again at the six crossed corners with the bank's wiring
loads, and the reach stayed at 17.9 % of the span or more.

Trim bank in the front end
--------------------------

**The drawn bank loads the bridge.** With the extracted bank in every bench,
the step bench at tt in range 0 read 58.1 mV where the bank's schematic gave
102 mV and the first cut's bank 131 mV (``signoff sim signoff/bilharm.toml step
--corner tt --at range=0``, bridge and mixer extracted in all three). The
extraction put about 78 fF from ref and 85 fF from floor to ground, the ref
bus and the replica's bus over the Metal5 vss grid, and about 44 fF more from
each to the units' plates. Both arms grow alike, so the balance holds, but the
arm nodes' larger capacitance divides the sensor's share of the drive. The
bank was redrawn for it (``Trim bank layout``).

**The extracted bank is too slow for every bench.** The same step run took
20.5 minutes with the extracted bank (18.6 with KLU) against 7.2 with the
schematic, and the search with the LO shifted took 14.5 minutes at ss_cold in
range 1 against about 5.5 at tt with the first cut's bank. Every device of the
660 is a PSP transistor or a MIM of its own. The front end's configuration
therefore simulates the bank's schematic with its identical units merged by m
(``make lumped``, bilharm/lump.py), and carries the drawn bank's wiring as
estimated loads on ref and sense, sized so that the step bench at tt in range
0 reads what it reads with the extracted bank. m on the bank's own unit
instance did not work, because the kit's devices take m on their own lines
only, so the merged units are written out inline. The bank's own rows run on
its extraction in signoff/trim_bank.toml.

**Loads for the redrawn bank.** With the bank drawn in double rows
(``Trim bank layout``), the step bench at tt in range 0 reads 94.4 mV with
the extracted bank and 94.2 mV with the lumped schematic and loads of 79 fF
on ref and 77 fF on sense. The loads are the extracted bank's capacitance
less the schematic's in ``bank`` at tt in range 0, 76.7 fF at code 0 on both
pins and 80.0 fF on ref at code 32, taken near the step bench's code 24. The
pair is the cell ``bank_wiring`` in ip/bilharm.sp, which the coverage and
mismatch benches place as the top cell does. A first run with the
bank from its layout read 57.3 mV, because ``ip/bilharm.sp`` still added the
old 147 and 154 fF on top of the extraction. A run with the bank from its
layout must leave ``bank_wiring`` out.

**Function lost at ss_cold once the drawn bank's wiring was counted.** With
the bank's wiring loads the step bench read 58.5 mV at tt and 47.7 mV at
ss_cold in range 0, under the 50 mV row. R_f went from 10 to 12.5 kohm, with
0.13 pF across it for the same 100 MHz pole, which raises the IF gain by
1.9 dB. The summing nodes now sit at 0.53 of the output common mode (0.32 V at
1.2 V), which leaves the mixer's switches a little more overdrive. The
differential loop's margin reads 67.5 deg at its worst locked corner
(ff_cold) and 62.0 deg at ss_bcs, and the common-mode loop's 57.5 deg
(``ifamp_stab`` at the four corners, and signoff/crossed.toml at the six
crossed ones).

**Residual and strobe rows lost with the drawn bank's wiring.** The whole run
of commit 285f0c6 read 6.40 % of residual at ss_cold in range 0 (6.24 % with
the LO shifted), where the first cut read 2.84 % at its worst. The
comparator's slope there is 0.22 mV/fF, and the search's third decision, at
code 24, saw -0.36 mV and went the wrong way, so the last bits all decided
alike and the search ended 1.4 steps off. Every other corner and range stayed
within 1.8 %. The same run read the strobe 12.5 deg from the capacitive peak
at ff_cold in range 1 with the LO shifted, against 9.5 deg before the IF
amplifier's zero and feedback changed. Both stand in ``signoff/pending``: the
fix is a bank with less wiring on ref and floor, and the decision path's
offset cancellation and strobe timing. The residual turned out to be the
simulator's (see "A wrong decision that was the simulator's") and the strobe
the beat's registration (see "Strobe 12.5 deg late with the LO shifted").
With both mended and the bank redrawn, the whole run of commit 18b770e met the
residual at 3.07 % at its worst (ff_cold, range 0), 2.40 % with the LO
shifted, and the strobe within 3.8 deg at every corner.

**Mismatch over 2 fF in range 1.** The mismatch bench's fixed code still
balanced the first cut's bank, so with the redrawn bank it read 46 fF from
balance in range 1 and 2.48 fF of sigma. Codes 27 and 24, which balance the
mid-scale sensor at ss_cold, gave 1.54 fF in range 0 and 2.14 fF in range 1
with the bank's units merged, and 2.07 fF in range 1 with every unit its own
instance (``signoff sim ... mismatch --corner ss_cold --samples 30``). The
first cut read 1.26 fF. On the schematic these codes still left the
mid-scale sensor 1.5 fF (range 0) and 4.2 fF (range 1) below balance, which
moves the samples' mean and not their sigma.

The sigma sits in the bridge's own capacitors and in the drive buffer, not in
the bank. We ran the bench in range 1 at ss_cold on 30 samples, on scratch
copies of the schematics with the bank unit by unit, once with every device's
mismatch and then with ``mm_ok=0`` on every device outside one group. The
kit's mismatch draws are independent from device to device, so the groups'
sigmas add in power (1.94 fF against 1.90 fF).

.. list-table::
   :header-rows: 1

   * - Mismatch kept on
     - Sigma (fF)
   * - Every device
     - 1.90
   * - Sense and reference arms (as, ar, cs, cr)
     - 0.93
   * - Dummy arms (ap, an, cp, cn) and dummy loads
     - 1.37
   * - Drive buffer
     - 1.00
   * - Trim bank: units, replica, switches, range gates
     - 0.17
   * - Mixer, LO buffer, IF amplifier, comparator, bridge switches and resistors
     - 0.02

An 11.5 um cap_cmim is 220 fF at wcs (1.65 fF/um2 and 40 aF/um of edge). The
kit scales each MIM by 1 + x/sqrt(w l), with x of 1 % sigma and the area in
um2, so it carries 0.087 %, or 0.19 fF. An error dC in an arm's drive or
coupling capacitor C moves the arm's current as a sensor change of
dC (C_node - C)/C would, where C_node is all the capacitance on that arm
node. The bench refers the imbalance to the known 4 fF step on the sense pin,
so its fF are exactly these. In range 1 the sense node holds about 834 fF at
the mid-scale sensor (440 fF of bridge, 159 fF of sensor, 81 fF of floor and
154 fF of bank wiring), so each live capacitor reads 0.19 x 614/220 = 0.53 fF
and the four give 1.07 fF. A dummy capacitor's error is scaled again by
(C_sense/C_dummy)^2, because a smaller dummy node swings more. The dummy
nodes hold only 639 fF in range 1, so each dummy capacitor reads about
0.67 fF and the dummy arms 1.42 fF with their loads. A bank unit (1.25 um,
2.78 fF) carries 0.022 fF, and the 74 units on at code 24 give 0.19 fF. These
add to 1.79 fF in range 1 and 1.46 fF in range 0 without the drive buffer.
The first cut, with 3 fF of wiring and a 50 fF floor on the arm nodes, gives
1.12 fF by the same count. Most of the rise is the drawn bank's wiring on
ref and sense, and the rest its larger floor. The drive buffer's share below
grew with them.

The drive buffer's share comes from the same dummies. Skew between dp and dn
leaves a carrier in dp + dn, which reaches outp through the live arms and
outn through the dummy arms, and cancels only if the two pairs of arms are
alike. With the dummy nodes some 200 fF short of the arm nodes it does not.
Widening the NMOS of the in-phase path's pass gate from 1.2 to 1.5 um moved
the nominal imbalance by 0.57 fF in range 0 and 0.67 fF in range 1.

The fix is to size the dummy loads to the arms they stand for, the reference
arm at the mid-scale balance with the bank's floor and wiring: 13 um in place
of 8.5 um (281 fF at wcs) to vss, and 8.25 um in place of 6.85 um (114 fF)
behind a 5.8 um range switch, so that the switched load keeps its time
constant. Tried on scratch copies of the schematics with the merged bank, on
the same 30 samples, the bench read 1.28 fF in range 0 (1.56 fF before) and
1.77 fF in range 1 (2.08 fF before). The same skew moved the imbalance by 0.01
and 0.08 fF, and the bridge's output for 1 fF changed by under 2 %. The loads
add about 240 um2 of MIM to the bridge and leave the bank, its step, reach and
DNL alone. Their size follows the bank's wiring, so they are to be drawn once
the bank is redrawn with less of it: with 75 fF of wiring on each arm and
dummies to match, the hand figure gives 1.37 fF in range 1 and 1.10 fF in
range 0. Until then the row stands in ``signoff/pending``.

**Dummy arms sized to the arm nodes.** The bridge's dummy loads now carry
what sense and ref carry with the redrawn bank: 11.1 um (205 fF at wcs) to
vss, and 8.25 um (114 fF) through a 5.8 um range switch, in the schematic and
the layout alike. The mismatch bench then read 0.94 fF in range 0 and
1.53 fF in range 1 at ss_cold over 30 samples, with the bridge extracted
(``signoff sim signoff/bilharm.toml mismatch --corner ss_cold --at range=0,1
--samples 30``), against 1.54 and 2.14 fF before the bank's redraw. The
bridge's own row, the imbalance with equal sensor and reference, reads
0.035 fF on its extraction (``signoff run signoff/bridge.toml``, SIGNOFF PASS).
With the bank's new wiring loads the bench's codes left the samples' mean
8 fF (range 0) and 12 fF (range 1) below balance, so the codes went to 23 and
21. The samples then sit within 4 fF of balance, and the sigma reads 0.93 and
1.56 fF (the same command after that change).

Search logic
------------

**The LO on a clock edge after the clock gate.** With the registers on the
gated clock, Icarus samples an LO edge that falls on a clock edge a delta
later, so the sample takes the new level. ``tb_balance_search`` then read the
strobe 75.24 ns after the LO rise at an LO offset of 0 against at least 80 ns.
At that offset an LO fall meets a falling clock edge at every beat, and the
falling-edge sample may take it either way. The logic was right and the
bench's bounds assumed one side, so the bench now accepts either, and its own
LO sample runs on the gated clock like the logic's. A one-cycle unknown LO
there moved one beat by 15 ns instead of 10, and the bench's slack for that
case is 15 ns.

**The beat is not the LO rise.** The old bench measured the strobe from the
LO rise that was first sampled high. At an LO offset of 3.3 ns, with the
RTL from before the synchronisers too, the strobe came 45.27 ns after that
rise with ``strobe_delay`` = 6, against 50 to 55 ns (and 4.73 ns early at 8
and 9 as well). The LO slips 0.48 ns against the clock each cycle, so a rise
0.27 ns ahead of a clock edge marks a beat 5.7 ns earlier, which the
falling-edge sample had seen. ``sar_tb`` therefore measures from the beat
(21 times the rise's advance before the edge) and holds every offset to one
5 ns window.

**A pin against the supply.** The first flow run routed the block with one
Metal3 spacing violation between the clk pin on the left edge and VDD, which
took the detailed router 302 s over 19 iterations before it cleared. Pins on
the left and right edges are now excluded, and the router finishes in 104 s
with no violation (``make sar-flow``).

**Both strobe launches.** The first latency figure took the latest path to a
rising strobe, which was the falling-edge copy's (1.27 ns at the slow corner).
The window register's path for even delays is 1.47 ns, and the paths from the
registers behind the output mux's select reach 1.76 ns but start no strobe.
``flow/sar_sta.tcl`` now times the two launches by name and reports the
later one.

**Model run time.** ``sar_tb`` with both models on the drive clock for the
whole run took 7 minutes in Icarus. Each model now takes the clock only
while the bench needs it, and the bench takes 2 to 3 minutes with the same
result (956 checks, no failure).

Real-number model
-----------------

**Model's IF phase 12 deg behind the transistors.** The first ``model`` runs
read an in-phase error of 2.3 % at tt and 3.7 % at ss_cold in range 0, with
the model's amplitude within 1 % of the transistors' but its phase 12 to 13
deg behind. Run against the equations in Python, the model's own phasors were
right and its trace was 9 deg late, half a drive period at the beat. The
model's bench sampled ``if_diff`` on the drive edge, in the same time step as
the model's update, and read the edge before. The model now triggers an event,
``updated``, after each update and its bench samples on that. tt range 0 then
read 0.51 %.

**The mixer's load couples outp to outn.** A scratch run of the chain at
ss_cold (range 0, air, code 24, 0.1 GHz drive) showed 1.74 mV at outp and
0.97 mV at outn at the drive frequency, where the first model put 1.15 mV at
outp and nothing at outn. The single-ended signal at outp sends half its
current into the summing nodes' common mode, which carries 1.07 mV at the
drive frequency because the loop does not hold it there (about 1.3 pF and
250 uS). That voltage reaches outn through the other port, and the dummy arms
load it. The characterisation now measures the common-mode admittance (both
ports driven together, less the two input branches) and the dummy arms' load
at outn, and the model solves the two ports with it. Its outp and outn then
read 1.61 and 1.02 mV. Rerunning the model alone against the same transistor
run at ss_cold, the in-phase error read 3.7 % at first, 3.4 % with this change
and 2.3 % with the bench fix above as well.

**Recovered permittivity was the conjugate.** The first ``debye`` run
returned eps_s 15.0 and eps_inf 14.0 (229 % error). Each recovered point was
the conjugate of the material's permittivity: with the LO above the drive the
IF carries the conjugate of each harmonic's phasor, so the readings are
conjugated before the three-standard calibration.

**Agreement bench over its CPU time.** Five sensor values with 100 ns of
settling and a 50 ps step took 6 CPU minutes at tt (``model``, range 0), the
whole allowance. Four values (thirds of the step), 60 ns of settling and a
0.1 ns step take 3.3 to 3.6 minutes, and moved the transistors' in-phase IF
by 0.2 % at most (8.535 against 8.521 mV at air, 10.118 against 10.097 mV at
full scale).

**Model 9 % high at a 1 GHz drive (record, open).** The agreement row is
judged at 0.1 GHz. A record run at 1 GHz, tt, range 1 (``make model-1ghz``,
17 CPU minutes, on bf15eb3) read an in-phase error of 9.3 %: the model's IF
is 8 to 10 % larger at every sensor value (-185.5 against -169.8 mV at air,
47.5 against 43.7 mV at full scale), its phase within 3 to 5 deg, and its
balance point within 0.2 fF (201.3 against 201.1 fF). The bridge and the
bank's loss therefore hold at 1 GHz, and the excess is in the conversion. One
candidate is the differential impedance that the summing nodes show the
commutated current, which the model takes as zero. A scratch AC probe at tt
(LO held, bridge and mixer at the inputs) gave about 81 + j50 ohm at 5 MHz and
43 - j55 ohm at 1 GHz. Weighted over the mixing products, it would take about
6 % off the current at 1 GHz, where the bridge's output impedance falls toward
the mixer's 0.86 kohm, but also about 2 % at 0.1 GHz, which the runs there do
not show. The cause is not settled, so the model is not to be used above
0.1 GHz for absolute IF amplitudes. The Debye fit is calibrated by its
standards and does not depend on it.
