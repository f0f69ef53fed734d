BILHARM trim bank: admittance at ref and floor against code and frequency
.param range=0

vdd vdd 0 {vdd}

* code bits, round and range through kit buffers
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vbround bround 0 0
vbrange brange 0 {range*vdd}
xb0 t0 b0 vdd 0 sg13g2_buf_2
xb1 t1 b1 vdd 0 sg13g2_buf_2
xb2 t2 b2 vdd 0 sg13g2_buf_2
xb3 t3 b3 vdd 0 sg13g2_buf_2
xb4 t4 b4 vdd 0 sg13g2_buf_2
xb5 t5 b5 vdd 0 sg13g2_buf_2
xbround round bround vdd 0 sg13g2_buf_2
xbrange rng brange vdd 0 sg13g2_buf_2

* reference and sense arms as the bridge drives them
* 60 ohm of driver, the 200 fF arm, the 50 kohm discharge and the coupling
* capacitor into the mixer's 0.8 kohm input resistor
vdn dns 0 dc 0 ac 1
rdn dns dn 60
xar dn ref cap_cmim w=11.5u l=11.5u
xdr ref 0 0 rppd w=0.5u l=96u
xcr ref outr cap_cmim w=11.5u l=11.5u
rinr outr 0 800
vdp dps 0 dc 0 ac 1
rdp dps dp 60
xas dp sense cap_cmim w=11.5u l=11.5u
xds sense 0 0 rppd w=0.5u l=96u
xcs sense outs cap_cmim w=11.5u l=11.5u
rins outs 0 800

* The meters carry the current into each bank pin, so the admittance is
* their current over the pin's voltage whatever the arm does.
vmref ref bankref 0
vmfloor sense bankfloor 0
xbank bankref bankfloor t0 t1 t2 t3 t4 t5 round rng vdd 0 trim_bank

.control
op
let high = @vdd[dc]
set supply = "$&high"
foreach code 0 15 16 31 32 47 48 63
  foreach rounding 0 1
    if $code gt 0
      if $code lt 63
        if $rounding gt 0
          continue
        end
      end
    end
    let bits = $code
    foreach bit 0 1 2 3 4 5
      let level = bits - 2*floor(bits/2)
      let bits = floor(bits/2)
      let volts = level * $supply
      alter vb$bit dc = $&volts
    end
    let volts = $rounding * $supply
    alter vbround dc = $&volts
    foreach frequency 1e8 1e9 2e9 6e9 1e10
      ac lin 1 $frequency $frequency
      let yref = i(vmref) / v(bankref)
      let yfloor = i(vmfloor) / v(bankfloor)
      let ref_re = real(yref)
      let ref_im = imag(yref)
      let floor_re = real(yfloor)
      let floor_im = imag(yfloor)
      echo "bank_admittance $code $rounding $frequency $&ref_re $&ref_im $&floor_re $&floor_im"
    end
  end
end
.endc
.end
