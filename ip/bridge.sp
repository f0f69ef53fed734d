* BILHARM double-balanced capacitive bridge
.subckt bridge dp dn sense ref outp outn range vdd vss

* drive arms, 200 fF each
* The sensor arm is driven by dp and the reference arm by dn, so their sum at
* outp cancels at balance. The dummy pair builds outn the same way.
xas dp sense cap_cmim w=11.5u l=11.5u
xar dn ref cap_cmim w=11.5u l=11.5u
xap dp dump cap_cmim w=11.5u l=11.5u
xan dn dumn cap_cmim w=11.5u l=11.5u

* coupling to the outputs, 200 fF each
xcs sense outp cap_cmim w=11.5u l=11.5u
xcr ref outp cap_cmim w=11.5u l=11.5u
xcp dump outn cap_cmim w=11.5u l=11.5u
xcn dumn outn cap_cmim w=11.5u l=11.5u

* discharge, 50 kohm to vss
* With 0.6 to 0.7 pF on each arm node this corner is near 5 MHz, far below
* the lowest drive of 0.1 GHz.
xds sense vss vss rppd w=0.5u l=96u
xdr ref vss vss rppd w=0.5u l=96u
xdp dump vss vss rppd w=0.5u l=96u
xdn dumn vss vss rppd w=0.5u l=96u

* dummy loads, the arm nodes at mid-scale
* The dummy nodes must carry what sense and ref carry (sensor or bank, floor
* and the bank's wiring), or the drive's skew and the dummy capacitors'
* mismatch reach outn unbalanced: about 205 fF at wcs in range 0, and 114 fF
* more on each in range 1.
xlp dump vss cap_cmim w=11.1u l=11.1u
xln dumn vss cap_cmim w=11.1u l=11.1u
xrp dump rp cap_cmim w=8.25u l=8.25u
xrps rp range vss vss sg13_lv_nmos w=5.8u l=0.13u           $ same time constant as the load
xrn dumn rn cap_cmim w=8.25u l=8.25u
xrns rn range vss vss sg13_lv_nmos w=5.8u l=0.13u           $ same time constant as the load
.ends bridge
