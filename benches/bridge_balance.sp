BILHARM bridge: imbalance with equal sensor and reference, referred to sensor capacitance
.param range=0
.param arm_c={range > 0.5 ? 160f : 55f}

vdd vdd 0 {vdd}
vrange range_in 0 {range*vdd}
xbrange rng range_in vdd 0 sg13g2_buf_2

* anti-phase drive with the driver's output resistance
vdp dps 0 dc 0 ac 1
vdn dns 0 dc 0 ac 1 180
rdp dps dp 60
rdn dns dn 60

* equal plain capacitors on the two arms, mid-range
xdut dp dn sense ref outp outn rng vdd 0 bridge
csense sense 0 {arm_c}
cref ref 0 {arm_c}

* next stage: the mixer held in the lop phase and the IF amplifier with the
* ADC's load
.include $ROOT/ip/mixer.sp
.include $ROOT/ip/if_amp.sp
vlop lop_in 0 {vdd}
vlon lon_in 0 0
xblop lop lop_in vdd 0 sg13g2_buf_2
xblon lon lon_in vdd 0 sg13g2_buf_2
xmixer outp outn lop lon mixp mixn 0 mixer
xamp mixp mixn ifp ifn vdd 0 if_amp
cadcp ifp 0 200f
cadcn ifn 0 200f

.control
ac lin 1 1e9 1e9
let balanced = v(outp) - v(outn)
let balanced_re = real(balanced)
let balanced_im = imag(balanced)
set balanced_re_value = "$&balanced_re"
set balanced_im_value = "$&balanced_im"
let stepped = @csense[capacitance] + 1e-15
alter csense capacitance = $&stepped
ac lin 1 1e9 1e9
let balanced = $balanced_re_value + j($balanced_im_value)
let change = v(outp) - v(outn) - balanced
let imbalance = mag(balanced / change)
echo "imbalance_ff = $&imbalance"
.endc
.end
