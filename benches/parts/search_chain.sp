* Whole chain and balance_search for the search benches
* The including deck defines period, clock_delay, step_ff and the nodes
* lo_src, rst_n, start and step_on.

* drive clock, shared by the IP and the logic
vdrv drv_src 0 pulse(0 {vdd} {clock_delay} 30p 30p {period/2 - 30p} {period})
rdrv drv_src drv_clk 50
rlo lo_src lo_clk 50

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

* known step between the windows
* The switch opens again at the end of the run and leaves the capacitor floating,
* which loads the sense node no more.
cstep sense step_plate {step_ff*1f}
sstep step_plate 0 step_on 0 bench_switch
.model bench_switch sw(vt=0.5 vh=0 ron=1 roff=1e12)

xdut drv_clk lo_clk sense rng t0 t1 t2 t3 t4 t5 round strobe ifp ifn comp vdd 0 bilharm

* loads: the ADC's input and the comparator output buffer
cadcp ifp 0 200f
cadcn ifn 0 200f
xbcomp comp_out comp vddd 0 sg13g2_buf_2
