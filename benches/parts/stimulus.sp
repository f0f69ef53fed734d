* Bench clocks and static controls

* rail-to-rail clock through a 50 ohm source
.subckt clock_source out vdd vss period=10n delay=0 edge=30p
vclock raw vss pulse(0 {vdd} {delay} {edge} {edge} {period/2 - edge} {period})
rsource raw out 50
.ends clock_source

* static trim code, round and range, each through a kit buffer
.subckt code_source t0 t1 t2 t3 t4 t5 round range vdd vss code=0 rounding=1 sensor_range=0
vb0 b0 vss {vdd*(floor(code/1) - 2*floor(code/2))}
vb1 b1 vss {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 vss {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 b3 vss {vdd*(floor(code/8) - 2*floor(code/16))}
vb4 b4 vss {vdd*(floor(code/16) - 2*floor(code/32))}
vb5 b5 vss {vdd*(floor(code/32) - 2*floor(code/64))}
vround bround vss {vdd*rounding}
vrange brange vss {vdd*sensor_range}
xb0 t0 b0 vdd vss sg13g2_buf_2
xb1 t1 b1 vdd vss sg13g2_buf_2
xb2 t2 b2 vdd vss sg13g2_buf_2
xb3 t3 b3 vdd vss sg13g2_buf_2
xb4 t4 b4 vdd vss sg13g2_buf_2
xb5 t5 b5 vdd vss sg13g2_buf_2
xbround round bround vdd vss sg13g2_buf_2
xbrange range brange vdd vss sg13g2_buf_2
.ends code_source
