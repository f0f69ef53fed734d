BILHARM search: balance_search on the whole chain, then a known sensor step
.include parts/sensor.sp
.include ../ip/bilharm.sp
.param range=0

* The vvp engine cannot be loaded twice in one ngspice process, so the three
* runs are segments of one transient, each opened by a reset and a new start.
.param runs=3
.param period=10n
.param lo_period={1/105e6}
.param clock_delay=5n
.param segment=2.4u
.param read_at=1.85u
.param window_a=1.9u
.param step_at=2.1u
.param window_b=2.16u
.param second={segment}
.param third={2*segment}
.param tstop={(runs - 1)*segment + (runs > 2.5 ? read_at + 10n : segment)}
.param step_ff={range > 0.5 ? 4 : 2}
.csparam runs_value={runs}
.csparam vdd_value={vdd}
.csparam segment_value={segment}
.csparam read_value={read_at}
.csparam window_a_value={window_a}
.csparam window_b_value={window_b}
.csparam step_value={step_ff}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* drive clock, shared by the IP and the logic
vdrv drv_src 0 pulse(0 {vdd} {clock_delay} 30p 30p {period/2 - 30p} {period})
rdrv drv_src drv_clk 50

* LO: edges on the drive edges at each beat in runs 1 and 3, half a drive cycle later in run 2
vloa lo_a 0 pulse(0 {vdd} {clock_delay} 30p 30p {lo_period/2 - 30p} {lo_period})
vlob lo_b 0 pulse(0 {vdd} {clock_delay + period/2} 30p 30p {lo_period/2 - 30p} {lo_period})
blo lo_src 0 v = (time >= {second} && time < {third}) ? v(lo_b) : v(lo_a)
rlo lo_src lo_clk 50

* reset and start at the opening of each run
vrst rst_n 0 pwl(0 0 20n 0 20.03n {vdd}
+ {second} {vdd} {second + 0.03n} 0 {second + 20n} 0 {second + 20.03n} {vdd}
+ {third} {vdd} {third + 0.03n} 0 {third + 20n} 0 {third + 20.03n} {vdd})
vstart start 0 pwl(0 0 100n 0 100.03n {vdd}
+ {second} {vdd} {second + 0.03n} 0 {second + 100n} 0 {second + 100.03n} {vdd}
+ {third} {vdd} {third + 0.03n} 0 {third + 100n} 0 {third + 100.03n} {vdd})

* logic
abridge_in [rst_n start lo_clk comp_out drv_clk] [rst_n_d start_d lo_d comp_d clk_d] adc_in
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

asearch [rst_n_d start_d lo_d comp_d clk_d]
+ [at_limit_d done_d strobe_d round_d t5_d t4_d t3_d t2_d t1_d t0_d] null search
.model search d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/balance_search.vvp" "+strobe_delay=9"]

abridge_out [at_limit_d done_d strobe_d round_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ [at_limit done strobe_l round_l t5_l t4_l t3_l t2_l t1_l t0_l] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)

* logic to the IP through kit buffers
xbstrobe strobe strobe_l vddd 0 sg13g2_buf_2
xbround round round_l vddd 0 sg13g2_buf_2
xbt0 t0 t0_l vddd 0 sg13g2_buf_2
xbt1 t1 t1_l vddd 0 sg13g2_buf_2
xbt2 t2 t2_l vddd 0 sg13g2_buf_2
xbt3 t3 t3_l vddd 0 sg13g2_buf_2
xbt4 t4 t4_l vddd 0 sg13g2_buf_2
xbt5 t5 t5_l vddd 0 sg13g2_buf_2
vrange range_in 0 {range*vdd}
xbrange rng range_in vddd 0 sg13g2_buf_2

* ethanol-like sensor
xsensor sense 0 sensor_debye c0={range > 0.5 ? 77.97f : 29.37f} k={range > 0.5 ? 2.025f : 0.633f}

* known step between the windows of runs 1 and 2
* The switch opens again at the end of the run and leaves the capacitor floating,
* which loads the sense node no more.
cstep sense step_plate {step_ff*1f}
sstep step_plate 0 step_on 0 bench_switch
vstep step_on 0 pwl(0 0 {step_at} 0 {step_at + 30p} 1 {second - 0.1n} 1 {second} 0
+ {second + step_at} 0 {second + step_at + 30p} 1 {third - 0.1n} 1 {third} 0)

* 1 uS conductance in run 3
rleak sense leak_foot 1meg
sleak leak_foot 0 leak_on 0 bench_switch
vleak leak_on 0 pwl(0 0 {third - 0.1n} 0 {third} 1)
.model bench_switch sw(vt=0.5 vh=0 ron=1 roff=1e12)

xdut drv_clk lo_clk sense rng t0 t1 t2 t3 t4 t5 round strobe ifp ifn comp vdd 0 bilharm

* loads: the ADC's input and the comparator output buffer
cadcp ifp 0 200f
cadcn ifn 0 200f
xbcomp comp_out comp vddd 0 sg13g2_buf_2

.tran 50p {tstop} 0 0.5n

.control
save v(ifp) v(ifn) v(xdut.xcomp.inp_f) v(xdut.xcomp.inn_f) v(strobe)
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(round) v(done) v(at_limit)
set wr_singlescale
set wr_vecnames

* XSPICE devices cut trtol from 7 to 1 and the step with it; the analog chain
* alone runs at 7, and the logic's events still set their own breakpoints.
set xtrtol=7
run
set whole = $curplot
setplot const
let half = vdd_value/2

echo "search_conductance 3 1"
foreach index 1 2 3
  if $index le runs_value
    setplot $whole
    let opening = ($index - 1)*segment_value

    * final state
    let cut-tstart = opening + read_value
    let cut-tstop = opening + read_value + 1n
    cutout
    let code = (v(t0)[0] gt half) + 2*(v(t1)[0] gt half) + 4*(v(t2)[0] gt half)
    let code = code + 8*(v(t3)[0] gt half) + 16*(v(t4)[0] gt half) + 32*(v(t5)[0] gt half)
    let round_bit = v(round)[0] gt half
    let done_bit = v(done)[0] gt half
    let limit_bit = v(at_limit)[0] gt half
    echo "search_run $index $&code $&round_bit $&done_bit $&limit_bit"

    * search strobes and both windows
    if $index le 2
      setplot $whole
      let start_a = opening + window_a_value
      let start_b = opening + window_b_value
      echo "search_window $index $&start_a $&start_b $&step_value"
      let cut-tstart = opening
      let cut-tstop = opening + segment_value
      cutout
      let ifout = v(ifp) - v(ifn)
      let compin = v(xdut.xcomp.inp_f) - v(xdut.xcomp.inn_f)
      let strobe = v(strobe)
      if $index eq 1
        wrdata search_1.txt ifout compin strobe
      else
        wrdata search_2.txt ifout compin strobe
      end
    end
  end
end
.endc
.end
