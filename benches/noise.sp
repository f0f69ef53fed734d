BILHARM noise: bridge noise at the drive frequency and IF chain noise at 5 MHz, at the mixer input
.include parts/stimulus.sp
.include ../ip/bilharm.sp
.param range=0

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* static clocks and controls
* Both clocks sit high: dp high and dn low, the LO in the lop phase. Each copy
* has its own buffers so that no noise source is shared between the two runs.
vclock clock_in 0 {vdd}
vstrobe strobe_in 0 0
rdrvb clock_in drv_clk_b 50
rlob clock_in lo_clk_b 50
rdrvi clock_in drv_clk_i 50
rloi clock_in lo_clk_i 50
xcodeb t0b t1b t2b t3b t4b t5b roundb rngb vddd 0 code_source code=32 rounding=1 sensor_range={range}
xcodei t0i t1i t2i t3i t4i t5i roundi rngi vddd 0 code_source code=32 rounding=1 sensor_range={range}
xstrobeb strobeb strobe_in vddd 0 sg13g2_buf_2
xstrobei strobei strobe_in vddd 0 sg13g2_buf_2

* run 1 copy, bridge loaded by the mixer and amplifier
csenseb senseb 0 {range > 0.5 ? 160f : 55f}
xb drv_clk_b lo_clk_b senseb rngb t0b t1b t2b t3b t4b t5b roundb strobeb ifpb ifnb compb vdd 0 bilharm
cadcpb ifpb 0 200f
cadcnb ifnb 0 200f
xcompb comp_outb compb vddd 0 sg13g2_buf_2
* The probe is only the input that .noise asks for; run 1 reads output noise.
iprobe xb.outp xb.outn dc 0 ac 1

* run 2 copy, RF side shorted by a source that also drives the gain run
csensei sensei 0 {range > 0.5 ? 160f : 55f}
xi drv_clk_i lo_clk_i sensei rngi t0i t1i t2i t3i t4i t5i roundi strobei ifpi ifni compi vdd 0 bilharm
cadcpi ifpi 0 200f
cadcni ifni 0 200f
xcompi comp_outi compi vddd 0 sg13g2_buf_2
vshort xi.outp xi.outn dc 0 ac 1

.control
* Every contribution is read through a sentinel: a vector that does not exist
* leaves the term at -1, marks the run, and no figure is printed.

* bridge-side devices: driver, bridge and bank
set bridge_nmos = ( xdrive.xtpn xdrive.xn1n xdrive.xp2n xdrive.xn2n xdrive.xp3n xdrive.xn3n
+ xdrive.xp4n xdrive.xn4n xdrive.xp5n xdrive.xn5n xdrive.xa1n xdrive.xb1n xdrive.xa2n xdrive.xb2n
+ xdrive.xa3n xdrive.xb3n xbridge.xfas xbridge.xf0s xbridge.xrps xbridge.xrns
+ xbank.xa0s xbank.xa1s xbank.xa2s xbank.xa3s xbank.xa4s xbank.xa5s
+ xbank.xb0s xbank.xb1s xbank.xb2s xbank.xb3s xbank.xb4s xbank.xb5s xbank.xh0s xbank.xh1s )
set bridge_pmos = ( xdrive.xtpp xdrive.xn1p xdrive.xp2p xdrive.xn2p xdrive.xp3p xdrive.xn3p
+ xdrive.xp4p xdrive.xn4p xdrive.xp5p xdrive.xn5p xdrive.xa1p xdrive.xb1p xdrive.xa2p xdrive.xb2p
+ xdrive.xa3p xdrive.xb3p )
set bridge_poly = ( xbridge.xds xbridge.xdr xbridge.xdp xbridge.xdn )
set bridge_mim = ( xbridge.xas xbridge.xar xbridge.xap xbridge.xan xbridge.xcs xbridge.xcr
+ xbridge.xcp xbridge.xcn xbridge.xfa xbridge.xf0c xbridge.xf0b
+ xbridge.xlp xbridge.xln xbridge.xrp xbridge.xrn xbank.xa0c xbank.xa1c xbank.xa2c
+ xbank.xa3c xbank.xa4c xbank.xa5c xbank.xb0c xbank.xb1c xbank.xb2c xbank.xb3c xbank.xb4c
+ xbank.xb5c xbank.xh0c xbank.xh0b xbank.xh1c xbank.xh1b )

* run 1, bridge noise at the mixer input at 1 GHz
noise v(xb.outp, xb.outn) iprobe lin 1 1e9 1e9 1
set bridge_plot = $curplot
let bridge_run_total = onoise_spectrum
let bridge_power = 0
foreach dev $bridge_nmos
  let term = -1
  let term = onoise_n.xb.{$dev}.nsg13_lv_nmos^2
  if term lt 0
    set missing_vector
  else
    let bridge_power = bridge_power + term
  end
end
foreach dev $bridge_pmos
  let term = -1
  let term = onoise_n.xb.{$dev}.nsg13_lv_pmos^2
  if term lt 0
    set missing_vector
  else
    let bridge_power = bridge_power + term
  end
end
foreach dev $bridge_poly
  let term = -1
  let term = onoise_n.xb.{$dev}.nr1^2
  if term lt 0
    set missing_vector
  else
    let bridge_power = bridge_power + term
  end
end
foreach dev $bridge_mim
  let term = -1
  let term = onoise_r.xb.{$dev}.r1^2
  if term lt 0
    set missing_vector
  else
    let bridge_power = bridge_power + term
  end
end

* gain from the mixer's RF input to the IF output at 5 MHz
ac lin 1 5e6 5e6
set gain_plot = $curplot
let gain = mag(v(ifpi) - v(ifni))

* run 2, IF chain noise at 5 MHz
noise v(ifpi, ifni) vshort lin 1 5e6 5e6 1
let if_power = onoise_spectrum^2
let rin_power = 0
let rf_power = 0
let shift_power = 0
let switch_power = 0
foreach dev xrinp xrinn
  let term = -1
  let term = onoise_n.xi.xmixer.{$dev}.nr1^2
  if term lt 0
    set missing_vector
  else
    let rin_power = rin_power + term
  end
end
foreach dev xrfp xrfn
  let term = -1
  let term = onoise_n.xi.xamp.{$dev}.nr1^2
  if term lt 0
    set missing_vector
  else
    let rf_power = rf_power + term
  end
end
foreach dev xrsp xrsn
  let term = -1
  let term = onoise_n.xi.xamp.{$dev}.nr1^2
  if term lt 0
    set missing_vector
  else
    let shift_power = shift_power + term
  end
end
foreach dev xm1 xm2 xm3 xm4
  let term = -1
  let term = onoise_n.xi.xmixer.{$dev}.nsg13_lv_nmos^2
  if term lt 0
    set missing_vector
  else
    let switch_power = switch_power + term
  end
end

* The rest of the amplifier is what the named groups leave of the total. The
* static buffers, the comparator and the bridge's common mode add well under
* 0.1 nV/rtHz to it.
let amp_power = if_power - rin_power - rf_power - shift_power - switch_power
if amp_power lt 0
  set missing_vector
end
let bridge_excess = {$bridge_plot}.bridge_power - {$bridge_plot}.bridge_run_total^2
if bridge_excess gt 0
  set missing_vector
end

* referred to the mixer input, in nV/rtHz
let scale = 1e9/{$gain_plot}.gain
let vn_bridge_nv = sqrt({$bridge_plot}.bridge_power)*1e9
let vn_ifchain_nv = sqrt(if_power)*scale
let vn_rin_nv = sqrt(rin_power)*scale
let vn_rf_nv = sqrt(rf_power)*scale
let vn_shift_nv = sqrt(shift_power)*scale
let vn_switch_nv = sqrt(switch_power)*scale
let vn_amp_nv = sqrt(amp_power)*scale
let vn_in_nv = sqrt(vn_bridge_nv^2 + (pi/2*vn_ifchain_nv)^2)
let if_gain = {$gain_plot}.gain
if if_gain lt 1
  set missing_vector
end
if $?missing_vector
  echo "noise contributions missing or inconsistent, no figures"
else
  print if_gain
  print vn_bridge_nv vn_ifchain_nv
  print vn_rin_nv vn_rf_nv vn_switch_nv vn_shift_nv vn_amp_nv
  print vn_in_nv
end
.endc
.end
