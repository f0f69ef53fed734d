BILHARM coverage: balance points of codes 0 and 63, with and without the half step
.include parts/sensor.sp
.include ../ip/bilharm.sp
.param range=0

vdd vdd 0 {vdd}


* controls through kit buffers
vcode code_in 0 0
vround round_in 0 0
vrange range_in 0 {range*vdd}
xbt0 t0 code_in vdd 0 sg13g2_buf_2
xbt1 t1 code_in vdd 0 sg13g2_buf_2
xbt2 t2 code_in vdd 0 sg13g2_buf_2
xbt3 t3 code_in vdd 0 sg13g2_buf_2
xbt4 t4 code_in vdd 0 sg13g2_buf_2
xbt5 t5 code_in vdd 0 sg13g2_buf_2
xbround round round_in vdd 0 sg13g2_buf_2
xbrange rng range_in vdd 0 sg13g2_buf_2

* anti-phase drive with the driver's output resistance
vdp dps 0 dc 0 ac 1
vdn dns 0 dc {vdd} ac 1 180
rdp dps dp 60
rdn dns dn 60

* bridge and bank, sensed by a plain capacitor swept by alter
xbridge dp dn sense ref outp outn rng vdd 0 bridge
xbank ref sense t0 t1 t2 t3 t4 t5 round rng vdd 0 trim_bank
xwbank sense ref 0 bank_wiring
csensor sense 0 10f

* next stage: mixer held in the lop phase, IF amplifier, the ADC and the comparator
vlop lop_in 0 {vdd}
vlon lon_in 0 0
xblop lop lop_in vdd 0 sg13g2_buf_2
xblon lon lon_in vdd 0 sg13g2_buf_2
xmixer outp outn lop lon mixp mixn 0 mixer
xamp mixp mixn ifp ifn vdd 0 if_amp
cadcp ifp 0 200f
cadcn ifn 0 200f
vstrobe strobe_in 0 0
xbstrobe strobe strobe_in vdd 0 sg13g2_buf_2
xcomp ifn ifp strobe comp vdd 0 comparator
xbcomp comp_out comp vdd 0 sg13g2_buf_2


.control
op
let high = @vdd[dc]
set supply = "$&high"
foreach code 0 63
  foreach rounding 0 1
    foreach sensor 1 20 40 60 80 100 120 140 160 200 240 280 320
      if $code gt 0
        alter vcode dc = $supply
      else
        alter vcode dc = 0
      end
      if $rounding gt 0
        alter vround dc = $supply
      else
        alter vround dc = 0
      end
      let farads = $sensor * 1e-15
      alter csensor = $&farads
      ac lin 1 1e9 1e9
      let out = v(outp) - v(outn)
      let out_re = real(out)
      let out_im = imag(out)
      echo "balance_point $code $rounding $sensor $&out_re $&out_im"
    end
  end
end
.endc
.end
