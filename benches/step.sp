BILHARM step: IF change for an air-to-full-scale sensor step at 1 GHz, and supply power
.include parts/sensor.sp
.include parts/stimulus.sp
.include ../ip/bilharm.sp
.param range=0
.param fdrive=1e9
.param flo={fdrive + 5e6}
.param settle=60n
.param tstep=40p
.param step_at={settle + 230n}
.param second={settle + 260n}
.csparam first_value={settle}
.csparam second_value={second}
.csparam step_value={step_at}
.csparam supply_value={vdd}

* IP supply, apart from the bench's control cells
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* clocks and a code that balances mid-scale (24 of 2.26 fF, 35 of 4.5 fF)
xdrvclk drv_clk vddd 0 clock_source period={1/fdrive}
xloclk lo_clk vddd 0 clock_source period={1/flo} delay=0.1n
xcode t0 t1 t2 t3 t4 t5 round rng vddd 0 code_source code={range > 0.5 ? 35 : 24} rounding=1 sensor_range={range}
vstrobe strobe_in 0 0
xbstrobe strobe strobe_in vddd 0 sg13g2_buf_2

* sensor at air, full scale switched in at step_at
.param sensor_c0={range > 0.5 ? 77.97f : 29.37f}
.param sensor_k={range > 0.5 ? 2.025f : 0.633f}
xsensor sense 0 sensor_plain c0={sensor_c0} k={sensor_k} eps=1
cfull sense full {79*sensor_k}
sfull full 0 step_control 0 bench_switch
vstep step_control 0 pwl(0 0 {step_at} 0 {step_at + 20p} 1)
.model bench_switch sw vt=0.5 vh=0 ron=1 roff=1e12

xdut drv_clk lo_clk sense rng t0 t1 t2 t3 t4 t5 round strobe ifp ifn comp vdd 0 bilharm

* loads
cadcp ifp 0 200f
cadcn ifn 0 200f
xbcomp comp_out comp vddd 0 sg13g2_buf_2

.tran {tstep} {second + 200n} 0 {tstep}

.control
save v(ifp) v(ifn) i(vdd)
set wr_singlescale
set wr_vecnames
run
let ifout = v(ifp) - v(ifn)
wrdata step.txt ifout
echo "step_windows $&first_value $&second_value"
* supply over whole drive periods of the first window
let window_end = first_value + 200e-9
meas tran supply_current avg i(vdd) from=$&first_value to=$&window_end
let power_mw = -1e3 * supply_value * supply_current
echo "power_mw = $&power_mw"
.endc
.end
