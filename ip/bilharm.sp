* BILHARM front end, top level
.subckt bilharm drv_clk lo_clk sense range t0 t1 t2 t3 t4 t5 round strobe ifp ifn comp vdd vss

* drive and bridge
xdrive drv_clk dp dn vdd vss drive_buffer
xbridge dp dn sense ref outp outn range vdd vss bridge
xbank ref sense t0 t1 t2 t3 t4 t5 round range vdd vss trim_bank

* mixer and LO
xlo lo_clk lop lon vdd vss lo_buffer
xmixer outp outn lop lon mixp mixn vss mixer

* IF amplifier and comparator
xamp mixp mixn ifp ifn vdd vss if_amp
* The IF falls as the sensor grows past the reference, so the comparator
* takes ifn on its positive input and comp stays high while the sensor is above.
xcomp ifn ifp strobe comp vdd vss comparator

* estimated wire loads
xwdp dp vss cparasitic c=15f
xwdn dn vss cparasitic c=15f
xwbank sense ref vss bank_wiring
xwoutp outp vss cparasitic c=5f
xwoutn outn vss cparasitic c=5f
xwlop lop vss cparasitic c=10f
xwlon lon vss cparasitic c=10f
xwmixp mixp vss cparasitic c=5f
xwmixn mixn vss cparasitic c=5f
xwifp ifp vss cparasitic c=10f
xwifn ifn vss cparasitic c=10f
.ends bilharm

* The drawn trim bank's wiring on the arm nodes, for every bench that takes the
* bank's schematic with its units merged. Its straps and bus extract at about
* 37 fF to ground on ref and on floor, and the plates' wiring raises every off
* unit's floor: these loads make the step bench at tt read what it reads with
* the extracted bank (about 94 mV). They count the wiring twice when the bank is
* taken from its layout.
.subckt bank_wiring sense ref vss
xwsense sense vss cparasitic c=77f
xwref ref vss cparasitic c=79f
.ends bank_wiring
