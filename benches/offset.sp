BILHARM offset: the decision's input-referred offset in fF, one mismatch sample a run
.include parts/stimulus.sp
.include ../ip/bilharm.sp
.param range=0
.param fsearch=100e6
.csparam fsearch_value={fsearch}
.csparam sense_value={range > 0.5 ? 160f : 55f}
.csparam fundamental={2*vdd/3.14159265}
.csparam vdd_value={vdd}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* static clocks and a mid-scale code: dp high and dn low, the LO in the lop phase
vclock clock_in 0 {vdd}
rdrv clock_in drv_clk 50
rlo clock_in lo_clk 50
xcode t0 t1 t2 t3 t4 t5 round rng vddd 0 code_source code=32 rounding=1 sensor_range={range}

* one strobe 2 ns into each short run
vstrobe strobe_in 0 pulse(0 {vdd} 2n 30p 30p 3n 20n)
xbstrobe strobe strobe_in vddd 0 sg13g2_buf_2

csense sense 0 {range > 0.5 ? 160f : 55f}
xdut drv_clk lo_clk sense rng t0 t1 t2 t3 t4 t5 round strobe ifp ifn comp vdd 0 bilharm
cadcp ifp 0 200f
cadcn ifn 0 200f
xbcomp comp_out comp vddd 0 sg13g2_buf_2

* A differential current at the mixer input moves the decision without loading
* the bridge. idp and idn excite the arms for the bridge's output per fF.
ioffset xdut.outn xdut.outp dc 0 ac 0
idp 0 xdut.dp dc 0 ac 0
idn 0 xdut.dn dc 0 ac 0 180

.control
* gains from the mixer input to the comparator's filtered inputs, LO held
alter ioffset ac = 1u
ac lin 1 1e3 1e3
let value = mag((v(xdut.xcomp.inp_f) - v(xdut.xcomp.inn_f))/(v(xdut.outp) - v(xdut.outn)))
set gain_dc = "$&value"
ac lin 1 5e6 5e6
let value = mag((v(xdut.xcomp.inp_f) - v(xdut.xcomp.inn_f))/(v(xdut.outp) - v(xdut.outn)))
set gain_if = "$&value"
alter ioffset ac = 0

* the bridge's output for 1 fF more sensor, for the drive's fundamental at dp
alter idp ac = 1m
alter idn ac = 1m
ac lin 1 $&fsearch_value $&fsearch_value
let before = (v(xdut.outp) - v(xdut.outn))/v(xdut.dp)
set before_plot = $curplot
let larger = sense_value + 1e-15
alter csense = $&larger
ac lin 1 $&fsearch_value $&fsearch_value
let after = (v(xdut.outp) - v(xdut.outn))/v(xdut.dp)
let value = mag(after - {$before_plot}.before)*fundamental
set bridge_per_ff = "$&value"
alter csense = $&sense_value
alter idp ac = 0
alter idn ac = 0

* Bisection on the current that flips the decision, from a fresh operating
* point each time. Loop state lives in the const plot, which every plot sees.
setplot const
let half = vdd_value/2
let low = -8u
let high = 8u
let step = 0
let ends = 0
while step lt 14
  let current = (low + high)/2
  if step eq 0
    let current = low
  end
  if step eq 1
    let current = high
  end
  alter ioffset dc = $&current
  tran 50p 6n
  let decision = v(comp)[length(time) - 1] gt half
  set decided = "$&decision"
  set last = $curplot
  setplot const
  destroy $last
  if step eq 0
    let first = $decided
  else
    if step eq 1
      let ends = ($decided eq first)
    else
      if $decided eq first
        let low = current
      else
        let high = current
      end
    end
  end
  let step = step + 1
end

* the mixer-input voltage at the flip, referred to fF of sensor at the strobe
let middle = (low + high)/2
alter ioffset dc = $&middle
op
let value = (v(xdut.outp) - v(xdut.outn))*1e6
set flip_uv = "$&value"
setplot const
echo "offset_figures $&ends $flip_uv $gain_dc $gain_if $bridge_per_ff"
.endc
.end
