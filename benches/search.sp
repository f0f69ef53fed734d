BILHARM search: balance_search on the whole chain, a known sensor step, then 1 uS more loss
.include parts/sensor.sp
.include ../ip/bilharm.sp
.param range=0

* The vvp engine cannot be loaded twice in one ngspice process, so the two
* runs are segments of one transient, each opened by a reset and a new start.
* The LO's edges fall on the drive's edges at each beat.
.param period=10n
.param lo_period={1/105e6}
.param clock_delay=5n
.param segment=2.4u
.param read_at=1.85u
.param window_a=1.9u
.param step_at=2.1u
.param window_b=2.16u
.param second={segment}
.param tstop={segment + read_at + 10n}
.param step_ff={range > 0.5 ? 4 : 2}
.csparam vdd_value={vdd}
.csparam segment_value={segment}
.csparam read_value={read_at}
.csparam window_a_value={window_a}
.csparam window_b_value={window_b}
.csparam step_value={step_ff}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

vlo lo_src 0 pulse(0 {vdd} {clock_delay} 30p 30p {lo_period/2 - 30p} {lo_period})

* reset and start at the opening of each run
vrst rst_n 0 pwl(0 0 20n 0 20.03n {vdd}
+ {second} {vdd} {second + 0.03n} 0 {second + 20n} 0 {second + 20.03n} {vdd})
vstart start 0 pwl(0 0 100n 0 100.03n {vdd}
+ {second} {vdd} {second + 0.03n} 0 {second + 100n} 0 {second + 100.03n} {vdd})

* known step in run 1 only
vstep step_on 0 pwl(0 0 {step_at} 0 {step_at + 30p} 1 {second - 0.1n} 1 {second} 0)

* 1 uS conductance in run 2
rleak sense leak_foot 1meg
sleak leak_foot 0 leak_on 0 bench_switch
vleak leak_on 0 pwl(0 0 {second - 0.1n} 0 {second} 1)

.include parts/search_chain.sp

.tran 50p {tstop} 0 0.1n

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

echo "search_conductance 2 1"
foreach index 1 2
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
end

* strobes and both windows of run 1
setplot $whole
echo "search_window 1 $&window_a_value $&window_b_value $&step_value"
let cut-tstart = 0
let cut-tstop = segment_value
cutout
let ifout = v(ifp) - v(ifn)
let compin = v(xdut.xcomp.inp_f) - v(xdut.xcomp.inn_f)
let strobe = v(strobe)
wrdata search_1.txt ifout compin strobe
.endc
.end
