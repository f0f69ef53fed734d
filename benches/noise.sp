BILHARM noise: input-referred IF noise at 5 MHz and the decision's noise, estimates from .noise
.include parts/stimulus.sp
.include ../ip/bilharm.sp
.param range=0
.param fsearch=100e6
.param flo={fsearch + 5e6}
.param settle=60n
.param step_at=300n
.param second=360n
.param step_ff={range > 0.5 ? 4 : 2}
.csparam fsearch_value={fsearch}
.csparam settle_value={settle}
.csparam second_value={second}
.csparam step_value={step_ff}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vstrobe strobe_in 0 0
xstrobeb strobeb strobe_in vddd 0 sg13g2_buf_2
xstrobei strobei strobe_in vddd 0 sg13g2_buf_2

* copy b: the whole chain at the search's drive
* Its clocks sit high at the operating point (dp high, dn low, the LO in the lop
* phase) and run in the transient, which measures the conversion and the
* comparator's input per fF that the noise is referred through. iprobe is only
* the input that .noise asks for.
vdrvb drv_src_b 0 pulse({vdd} 0 0 30p 30p {0.5/fsearch - 30p} {1/fsearch})
rdrvb drv_src_b drv_clk_b 50
vlob lo_src_b 0 pulse({vdd} 0 0 30p 30p {0.5/flo - 30p} {1/flo})
rlob lo_src_b lo_clk_b 50
xcodeb t0b t1b t2b t3b t4b t5b roundb rngb vddd 0 code_source code=32 rounding=1 sensor_range={range}
csenseb senseb 0 {range > 0.5 ? 160f : 55f}
cstep senseb step_plate {step_ff*1f}
sstep step_plate 0 step_on 0 bench_switch
vstep step_on 0 pwl(0 0 {step_at} 0 {step_at + 30p} 1)
.model bench_switch sw(vt=0.5 vh=0 ron=1 roff=1e12)
xb drv_clk_b lo_clk_b senseb rngb t0b t1b t2b t3b t4b t5b roundb strobeb ifpb ifnb compb vdd 0 bilharm
cadcpb ifpb 0 200f
cadcnb ifnb 0 200f
xcompb comp_outb compb vddd 0 sg13g2_buf_2
iprobe xb.outp xb.outn dc 0 ac 1

* copy i: static clocks, the RF side driven differentially for the IF chain's noise
vclock clock_in 0 {vdd}
rdrvi clock_in drv_clk_i 50
rloi clock_in lo_clk_i 50
xcodei t0i t1i t2i t3i t4i t5i roundi rngi vddd 0 code_source code=32 rounding=1 sensor_range={range}
csensei sensei 0 {range > 0.5 ? 160f : 55f}
xi drv_clk_i lo_clk_i sensei rngi t0i t1i t2i t3i t4i t5i roundi strobei ifpi ifni compi vdd 0 bilharm
cadcpi ifpi 0 200f
cadcni ifni 0 200f
xcompi comp_outi compi vddd 0 sg13g2_buf_2
vrf xi.outp xi.outn dc 0 ac 1

.control
* Totals only, so that no device is named and an extracted netlist reads the
* same. Each figure is kept in a variable, because every analysis opens a plot
* of its own.

* bridge noise at the mixer input at 1 GHz
noise v(xb.outp, xb.outn) iprobe lin 1 1e9 1e9 1
let value = onoise_spectrum*1e9
set bridge_nv = "$&value"

* IF chain noise at the IF output at 5 MHz, held in the lop phase
noise v(ifpi, ifni) vrf lin 1 5e6 5e6 1
let value = onoise_spectrum*1e9
set if_out_nv = "$&value"
let value = mag(onoise_spectrum/inoise_spectrum)
set gain_held = "$&value"

* total noise at the comparator's filtered inputs, the decision's bandwidth
noise v(xi.xcomp.inp_f, xi.xcomp.inn_f) vrf dec 20 1e4 1e10
let value = onoise_total*1e6
set comp_noise_uv = "$&value"

echo "noise_figures $bridge_nv $if_out_nv $gain_held $comp_noise_uv"

* conversion and the comparator's input per fF, with the clocks running
save v(xb.outp) v(xb.outn) v(ifpb) v(ifnb) v(xb.xcomp.inp_f) v(xb.xcomp.inn_f)
let tstop = second_value + 200e-9
tran 50p $&tstop 0 50p
let bridge = v(xb.outp) - v(xb.outn)
let ifout = v(ifpb) - v(ifnb)
let compin = v(xb.xcomp.inp_f) - v(xb.xcomp.inn_f)
set wr_singlescale
set wr_vecnames
wrdata noise_conv.txt bridge ifout compin
echo "noise_windows $&settle_value $&second_value $&fsearch_value $&step_value"
.endc
.end
