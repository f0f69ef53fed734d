BILHARM conv: conversion gain and harmonic ratios at a fixed code
.include parts/sensor.sp
.include parts/stimulus.sp
.include ../ip/bilharm.sp
.param fdrive=1e9
.param range=0
.param flo={fdrive + 5e6}
.param lo_delay=0.1n
.param settle=60n
.param tstep={min(1/(25*fdrive), 50p)}
.param lo_shift={lo_delay + 0.25/flo}
.csparam fdrive_value={fdrive}
.csparam settle_value={settle}
.csparam lo_shift_value={lo_shift}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* clocks and code
xdrvclk drv_clk vdd 0 clock_source period={1/fdrive}
xloclk lo_clk vdd 0 clock_source period={1/flo} delay={lo_delay}
xcode t0 t1 t2 t3 t4 t5 round rng vddd 0 code_source code=8 rounding=1 sensor_range={range}
vstrobe strobe_in 0 0
xbstrobe strobe strobe_in vddd 0 sg13g2_buf_2

* sensor at eps 40, about 36 fF (range 0) or 121 fF (range 1) above the code
xsensor sense 0 sensor_plain c0={range > 0.5 ? 77.97f : 29.37f} k={range > 0.5 ? 2.025f : 0.633f} eps=40

xdut drv_clk lo_clk sense rng t0 t1 t2 t3 t4 t5 round strobe ifp ifn comp vdd 0 bilharm

* loads: the ADC's input and the comparator output buffer
cadcp ifp 0 200f
cadcn ifn 0 200f
xbcomp comp_out comp vddd 0 sg13g2_buf_2

.tran {tstep} {settle + (fdrive < 5e8 ? 400n : 200n)} 0 {tstep}

.control
save v(xdut.outp) v(xdut.outn) v(ifp) v(ifn)
set wr_singlescale
set wr_vecnames
run
let bridge = v(xdut.outp) - v(xdut.outn)
let ifout = v(ifp) - v(ifn)
wrdata conv_0.txt bridge ifout
echo "conv_window 0 $&settle_value"

* At 0.1 GHz, the stray tone, a second LO start phase a quarter period later,
* and a third with the LO's rising edges on the drive's. The LO edges visit
* only 21 places in a drive cycle there, and the ratio is worst where one of
* them falls on a drive edge.
if fdrive_value lt 5e8
  echo "stray_window 0 $&settle_value"
  alterparam lo_delay = $&lo_shift_value
  reset
  run
  let bridge = v(xdut.outp) - v(xdut.outn)
  let ifout = v(ifp) - v(ifn)
  wrdata conv_1.txt bridge ifout
  echo "conv_window 1 $&settle_value"
  alterparam lo_delay = 0
  reset
  run
  let bridge = v(xdut.outp) - v(xdut.outn)
  let ifout = v(ifp) - v(ifn)
  wrdata conv_2.txt bridge ifout
  echo "conv_window 2 $&settle_value"
end
.endc
.end
