==================
BILHARM front end
==================

BILHARM is the analog front end of a wearable tissue-hydration chip on IHP
SG13G2. It reads a patch permittivity sensor in a balanced capacitive bridge
and brings the fundamental and the odd harmonics of one rectangular drive
(0.1 to 2 GHz) down to an IF of n times 5 MHz, where the chip's ADC takes
them. A 6-bit trim bank and a successive-approximation search balance the
bridge first, so the IF carries only the sensor's change from the balance
point. The IP runs on one 1.2 V supply (1.08 to 1.32 V) with sg13_lv devices
only, from -20 to 85 C.

The bridge is double-balanced in anti-phase. The sensor arm is driven by dp
and the reference arm by dn, so the driver's carrier cancels at the output
when the two match, and a pair of dummy arms builds the other output the same
way. A passive NMOS quad, switched by an LO 5 MHz above the drive, converts
harmonic n of the bridge output with the nth LO harmonic. A fully
differential IF amplifier with rsil feedback drives ifp and ifn, and a
StrongARM comparator behind a low-pass gives the search its decision.

::

  drv_clk -> drive_buffer -dp/dn-> bridge (sensor, reference, 2 dummy arms) -outp/outn-> mixer -> if_amp -ifp/ifn-> comparator -> comp
                                     | ref            sense (patch)              ^ lop/lon  (to ADC)        ^ strobe
                                  trim_bank <- t[5:0], round, range          lo_buffer <- lo_clk    balance_search (SystemVerilog)

Pins
----

The static and search inputs (range, t[5:0], round and strobe) reach the IP
through a kit buffer (sg13g2_buf_2) in every testbench, and comp leaves
through one. drv_clk and lo_clk are not buffered. They are driven as in the
testbenches, each from a 50 ohm source with 30 ps edges. Through a
sg13g2_buf_2, drv_clk fails at a 2 GHz drive at ss_cold and ss_hot, where the
drive buffer's first stage does not switch and nothing is converted.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Description and levels
   * - drv_clk
     - in
     - Drive clock, rail to rail, 0.1 to 2 GHz, 100 MHz during a search.
       Driven from a 50 ohm source with 30 ps edges, not through a kit buffer
   * - lo_clk
     - in
     - LO clock, rail to rail, 5 MHz above drv_clk. Driven like drv_clk
   * - sense
     - inout
     - Patch node. 30 to 80 fF in range 0, 80 to 240 fF in range 1
   * - range
     - in
     - 0 for 30 to 80 fF, 1 for 80 to 240 fF. Static, and a change needs a new search
   * - t[5:0]
     - in
     - Trim code from balance_search, CMOS levels
   * - round
     - in
     - Half-step element, low during the search and high after it
   * - strobe
     - in
     - Comparator clock from balance_search
   * - ifp, ifn
     - out
     - Differential IF to the ADC, common mode vdd/2, 0.2 pF load on each
   * - comp
     - out
     - Comparator decision, CMOS levels, high while the sensor is above the reference
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Drive frequency, drv_clk
     - 0.1
     -
     - 2
     - GHz
   * - LO offset, lo_clk above drv_clk
     -
     - 5
     -
     - MHz
   * - Sensor capacitance, range 0
     - 30
     -
     - 80
     - fF
   * - Sensor capacitance, range 1
     - 80
     -
     - 240
     - fF

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C) and ss_hot
(1.08 V, 85 C) with worst-case passives, and ff_cold (1.32 V, -20 C) with
best-case passives. Six crossed corners judge the IF amplifier's loops as
well.

Operation
---------

After power-up, range is set and balance_search runs at a 100 MHz drive. It
waits one 200 ns beat for the IF to settle, then strobes the comparator once a
beat from t5 down, with a last strobe that checks the ends of the bank. A
search ends about 1.6 us after start, and round then rises, which adds half a
step so that the result is rounded rather than truncated. The code then holds
at any drive frequency in the band, apart from the sensor's own dispersion.
The chip's ADC reads the IF at 5 MHz for the fundamental, 15 MHz for the third
harmonic and 25 MHz for the fifth. Ideal 50 % switching makes the
third-harmonic conversion one third of the fundamental, -9.5 dB.

Electrical characteristics
--------------------------

The tables below come from the |runs|. Min and max are taken over every corner
and every point of a row (range, drive frequency, window). Typ is the tt value,
the one nearest its limit where tt has several points, and is empty for rows
judged at ss_cold alone. The source names the netlists that the row's bench
simulated. In the front end's run these are the extracted bridge and mixer
with every other cell as its schematic, and the trim bank's schematic with
its drawn wiring as loads on ref and sense. Noise is an estimate from .noise
and is labelled as one, because ngspice has no periodic noise analysis.

A status is signoff's own verdict on the row. "pass" is met, "open" is missed
and listed in signoff/pending, "fail" is missed and not listed, and "not run"
is a row that the run did not print. A stretch row gates nothing. Each row
not met is listed below its table with its worst figure, and signoff/pending
gives the reason under the key named there.

The residual rows run at corners without mismatch. On a chip with mismatch
the search misses them, because the decision offset of the IF amplifier and
comparator is not cancelled. In ``make search-mismatch`` only 2 of 10 samples
in each range end within 4 % at ss_cold (doc/design_notes.rst). The offset's
sigma, referred to sensor capacitance in fF, is in the table of sampled rows
(the offset bench, 30 samples a range at ss_cold), and signoff/pending lists
the offset rows as missed.

.. include:: datasheet_tables.rst

Typical performance
-------------------

Every plot below is made by ``make datasheet`` from the runs named above.

.. figure:: datasheet_conversion.png

   Fundamental conversion gain and the third and fifth to fundamental ratios
   against drive frequency, at each corner (range 0 solid, range 1 dashed and
   hollow). The sign-off run simulates 0.1 and 2 GHz only, so each line joins
   two points and shows nothing between them. The fifth-harmonic row is held
   at 2 GHz and tt alone. Dotted lines are the limits. Extracted bridge and
   mixer, other cells schematic.

.. figure:: datasheet_conditions.png

   Conversion gain (top) at each corner's temperature and supply, at 0.1 GHz
   (o) and 2 GHz (x), from the same conv runs. The IF amplifier's closed-loop
   gain at 5 MHz (bottom), from the mixer input with the LO held in each phase,
   at the four corners and the six crossed corners of the stability bench.
   Extracted bridge and mixer, other cells schematic.

.. figure:: datasheet_mismatch.png

   Thirty fixed-seed mismatch samples a range at ss_cold. Top, the untrimmed
   bridge imbalance from the mismatch bench, whose mean the search trims away
   and whose sigma is the mismatch row. Bottom, the decision offset of the IF
   amplifier and comparator from the offset bench, with no cancellation built.
   Both are referred to sensor capacitance. Extracted bridge and mixer, other
   cells schematic.

.. figure:: datasheet_search.png

   The search at a 100 MHz drive with the ethanol-like sensor, at each corner.
   The deck writes the strobe and the comparator's input but not t, so the
   trial codes are drawn from the final code that it prints and the search's
   order (t5 first, one bit a strobe). A marker is filled where the bit was
   kept. The input is read at the strobe's rising edge, so a decision on an
   input of a few tens of uV can differ from its sign there. Extracted bridge
   and mixer, other cells schematic, balance_search in Icarus.

.. include:: datasheet_model.rst

Layout
------

The bridge, the trim bank and the mixer are drawn by klayout.db scripts with
the kit's PCells. Each passes DRC and LVS in its own configuration, and its
extraction replaces the schematic in its row. The other cells are not drawn.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Cell
     - Size
     - Drawing
   * - bridge
     - 109.0 x 182.7 um
     - Four equal arms and their couplings, dummy loads sized to the arm nodes
   * - trim_bank
     - 23,348 um2
     - Common-centroid unit cells in double rows under one TopMetal1 strap
   * - mixer
     - 10.3 x 72.9 um
     - Mirror-symmetric NMOS quad with its input resistors

.. figure:: bridge_layout.png
   :width: 45%

   Bridge.

.. figure:: trim_bank_layout.png
   :width: 45%

   Trim bank.

.. figure:: mixer_layout.png
   :width: 45%

   Mixer.
