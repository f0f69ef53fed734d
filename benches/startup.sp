IF amplifier start-up under supply ramps of 1 us and 20 us
.param vdd=1.2 ramp=1u

* The DC value serves the live operating point; the ramp serves the transient.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss vss 0 0

* mixer-like floating inputs
xinp inp vss cap_cmim w=14u l=14u
xinn inn vss cap_cmim w=14u l=14u

* amplifier with the ADC and comparator as loads
xamp inp inn outp outn vdd vss if_amp
xadcp outp vss cap_cmim w=11.5u l=11.5u
xadcn outn vss cap_cmim w=11.5u l=11.5u
vstrobe strobein 0 0
xstrobe strobe strobein vdd vss sg13g2_buf_2
xcomp outp outn strobe comp vdd vss comparator

* live state for the reference point
.nodeset v(xamp.vbn)=0.5 v(xamp.vbp)=0.6

.control
* The bias current is read as the voltage on the bias resistor, so the
* ratio needs no device current.
op
let vlive = v(xamp.nrb)
let bias_live_mv = vlive*1e3
set vlive = "$&vlive"

* A constant-gm point has gm R = 1 in the diode device. A live point
* outside 20 % of that voids both ratios.
let gm_r = @n.xamp.xmb1.nsg13_lv_nmos[gm]*vlive/@n.xamp.xmb2.nsg13_lv_nmos[ids]
print bias_live_mv gm_r
let livecheck = abs(gm_r - 1) lt 0.2
set livecheck = "$&livecheck"

foreach ramp 1u 20u
  alterparam ramp = $ramp
  reset
  let tstop = $ramp + 2u
  tran 2n $&tstop 0 10n
  let last = length(time) - 1
  let ibias_ratio = v(xamp.nrb)[last]/$vlive*$livecheck
  let outcm_ratio = (v(outp)[last] + v(outn)[last])/v(vdd)[last]*$livecheck
  print ibias_ratio outcm_ratio
end
.endc
.end
