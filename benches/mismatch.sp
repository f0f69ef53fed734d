BILHARM mismatch: untrimmed bridge imbalance referred to sensor capacitance
.include parts/sensor.sp
.include ../ip/bilharm.sp
.include parts/stimulus.sp
.param range=0
.param fdrive=1e9
.param step_at=12n
.csparam step_ff_value={range > 0.5 ? 4 : 2}
.csparam fdrive_value={fdrive}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* drive clock and a code that balances the mid-scale sensor at ss_cold
xdrvclk drv_clk vddd 0 clock_source period={1/fdrive}
xcode t0 t1 t2 t3 t4 t5 round rng vddd 0 code_source code={range > 0.5 ? 21 : 23} rounding=1 sensor_range={range}

* mid-scale sensor, 55 fF (range 0) or 160 fF (range 1), and a known step
.param sensor_c0={range > 0.5 ? 77.97f : 29.37f}
.param sensor_k={range > 0.5 ? 2.025f : 0.633f}
xsensor sense 0 sensor_plain c0={sensor_c0} k={sensor_k} eps=40
cknown sense known {range > 0.5 ? 4f : 2f}
sknown known 0 step_control 0 bench_switch
vstep step_control 0 pwl(0 0 {step_at} 0 {step_at + 20p} 1)
.model bench_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* driver, bridge and bank
xdrive drv_clk dp dn vdd 0 drive_buffer
xbridge dp dn sense ref outp outn rng vdd 0 bridge
xbank ref sense t0 t1 t2 t3 t4 t5 round rng vdd 0 trim_bank
xwdp dp 0 cparasitic c=15f
xwdn dn 0 cparasitic c=15f
xwbank sense ref 0 bank_wiring

* load: mixer held in the lop phase, IF amplifier, the ADC and the comparator
vlop lop_in 0 {vdd}
vlon lon_in 0 0
xblop lop lop_in vddd 0 sg13g2_buf_2
xblon lon lon_in vddd 0 sg13g2_buf_2
xmixer outp outn lop lon mixp mixn 0 mixer
xamp mixp mixn ifp ifn vdd 0 if_amp
cadcp ifp 0 200f
cadcn ifn 0 200f
vstrobe strobe_in 0 0
xbstrobe strobe strobe_in vddd 0 sg13g2_buf_2
xcomp ifn ifp strobe comp vdd 0 comparator
xbcomp comp_out comp vddd 0 sg13g2_buf_2

.tran 20p 24n 0 20p

.control
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames
run
let bridge = v(outp) - v(outn)
wrdata mismatch.txt bridge
echo "mismatch_windows 6e-9 18e-9 5e-9 $&step_ff_value $&fdrive_value"
.endc
.end
