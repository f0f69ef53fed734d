* BILHARM reference trim bank
.subckt trim_bank ref floor t0 t1 t2 t3 t4 t5 round range vdd vss

* Unit cell: 2.54 fF cap_cmim (1.25 um square) over a 0.6 um bottom-plate
* switch, about 0.5 fF when off. Bit k holds 2^k units, written as one
* instance with m=2^k. The switch is as wide as the reach allows: a wider one
* has less loss but a larger off floor, which lowers the step.

* set A, every range
xa0c ref a0 cap_cmim w=1.25u l=1.25u m=1
xa0s a0 t0 vss vss sg13_lv_nmos w=0.6u l=0.13u m=1
xa1c ref a1 cap_cmim w=1.25u l=1.25u m=2
xa1s a1 t1 vss vss sg13_lv_nmos w=0.6u l=0.13u m=2
xa2c ref a2 cap_cmim w=1.25u l=1.25u m=4
xa2s a2 t2 vss vss sg13_lv_nmos w=0.6u l=0.13u m=4
xa3c ref a3 cap_cmim w=1.25u l=1.25u m=8
xa3s a3 t3 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8
xa4c ref a4 cap_cmim w=1.25u l=1.25u m=16
xa4s a4 t4 vss vss sg13_lv_nmos w=0.6u l=0.13u m=16
xa5c ref a5 cap_cmim w=1.25u l=1.25u m=32
xa5s a5 t5 vss vss sg13_lv_nmos w=0.6u l=0.13u m=32

* set B, range 1 only
* Each cell has a single switch, gated by its bit and range. Two switches in
* series left a node between them that only gate leakage and subthreshold
* current could set, and the operating point failed at ss_cold.
xg0 rt0 t0 range vdd vss trim_and
xg1 rt1 t1 range vdd vss trim_and
xg2 rt2 t2 range vdd vss trim_and
xg3 rt3 t3 range vdd vss trim_and
xg4 rt4 t4 range vdd vss trim_and
xg5 rt5 t5 range vdd vss trim_and
xb0c ref b0 cap_cmim w=1.25u l=1.25u m=1
xb0s b0 rt0 vss vss sg13_lv_nmos w=0.6u l=0.13u m=1
xb1c ref b1 cap_cmim w=1.25u l=1.25u m=2
xb1s b1 rt1 vss vss sg13_lv_nmos w=0.6u l=0.13u m=2
xb2c ref b2 cap_cmim w=1.25u l=1.25u m=4
xb2s b2 rt2 vss vss sg13_lv_nmos w=0.6u l=0.13u m=4
xb3c ref b3 cap_cmim w=1.25u l=1.25u m=8
xb3s b3 rt3 vss vss sg13_lv_nmos w=0.6u l=0.13u m=8
xb4c ref b4 cap_cmim w=1.25u l=1.25u m=16
xb4s b4 rt4 vss vss sg13_lv_nmos w=0.6u l=0.13u m=16
xb5c ref b5 cap_cmim w=1.25u l=1.25u m=32
xb5s b5 rt5 vss vss sg13_lv_nmos w=0.6u l=0.13u m=32

* range units
* 26 units switched on by range lift code 0 in range 1 to about 52 fF at tt,
* so the bank spends its span between air and full scale.
xrc ref r cap_cmim w=1.25u l=1.25u m=26
xrs r range vss vss sg13_lv_nmos w=0.6u l=0.13u m=26

* Half step. A unit from ref to h over a unit and a dummy switch from h to
* vss adds half the unit's change when h is grounded, at every corner,
* because the dummy's junction matches the off floor that the switch leaves.
* The second unit's bottom plate sits on h as the first one's does.
xh0c ref h0 cap_cmim w=1.25u l=1.25u
xh0b vss h0 cap_cmim w=1.25u l=1.25u
xh0d h0 vss vss vss sg13_lv_nmos w=0.6u l=0.13u
xh0s h0 round vss vss sg13_lv_nmos w=0.6u l=0.13u

* second half element, range 1 only
xgh rround round range vdd vss trim_and
xh1c ref h1 cap_cmim w=1.25u l=1.25u
xh1b vss h1 cap_cmim w=1.25u l=1.25u
xh1d h1 vss vss vss sg13_lv_nmos w=0.6u l=0.13u
xh1s h1 rround vss vss sg13_lv_nmos w=0.6u l=0.13u

* floor replica
* Every element of the bank again, each switch held off, for the sense arm.
* Code 0 then balances an empty sense pin in range 0, and the replica is
* drawn, extracted and matched like the bank.
xfa0c floor fa0 cap_cmim w=1.25u l=1.25u m=1
xfa0s fa0 vss vss vss sg13_lv_nmos w=0.6u l=0.13u m=1
xfa1c floor fa1 cap_cmim w=1.25u l=1.25u m=2
xfa1s fa1 vss vss vss sg13_lv_nmos w=0.6u l=0.13u m=2
xfa2c floor fa2 cap_cmim w=1.25u l=1.25u m=4
xfa2s fa2 vss vss vss sg13_lv_nmos w=0.6u l=0.13u m=4
xfa3c floor fa3 cap_cmim w=1.25u l=1.25u m=8
xfa3s fa3 vss vss vss sg13_lv_nmos w=0.6u l=0.13u m=8
xfa4c floor fa4 cap_cmim w=1.25u l=1.25u m=16
xfa4s fa4 vss vss vss sg13_lv_nmos w=0.6u l=0.13u m=16
xfa5c floor fa5 cap_cmim w=1.25u l=1.25u m=32
xfa5s fa5 vss vss vss sg13_lv_nmos w=0.6u l=0.13u m=32
xfb0c floor fb0 cap_cmim w=1.25u l=1.25u m=1
xfb0s fb0 vss vss vss sg13_lv_nmos w=0.6u l=0.13u m=1
xfb1c floor fb1 cap_cmim w=1.25u l=1.25u m=2
xfb1s fb1 vss vss vss sg13_lv_nmos w=0.6u l=0.13u m=2
xfb2c floor fb2 cap_cmim w=1.25u l=1.25u m=4
xfb2s fb2 vss vss vss sg13_lv_nmos w=0.6u l=0.13u m=4
xfb3c floor fb3 cap_cmim w=1.25u l=1.25u m=8
xfb3s fb3 vss vss vss sg13_lv_nmos w=0.6u l=0.13u m=8
xfb4c floor fb4 cap_cmim w=1.25u l=1.25u m=16
xfb4s fb4 vss vss vss sg13_lv_nmos w=0.6u l=0.13u m=16
xfb5c floor fb5 cap_cmim w=1.25u l=1.25u m=32
xfb5s fb5 vss vss vss sg13_lv_nmos w=0.6u l=0.13u m=32
xfrc floor fr cap_cmim w=1.25u l=1.25u m=26
xfrs fr vss vss vss sg13_lv_nmos w=0.6u l=0.13u m=26
xfh0c floor fh0 cap_cmim w=1.25u l=1.25u
xfh0b vss fh0 cap_cmim w=1.25u l=1.25u
xfh0d fh0 vss vss vss sg13_lv_nmos w=0.6u l=0.13u
xfh0s fh0 vss vss vss sg13_lv_nmos w=0.6u l=0.13u
xfh1c floor fh1 cap_cmim w=1.25u l=1.25u
xfh1b vss fh1 cap_cmim w=1.25u l=1.25u
xfh1d fh1 vss vss vss sg13_lv_nmos w=0.6u l=0.13u
xfh1s fh1 vss vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends trim_bank

* range gate
* A pass gate hands the bit on while range is high, and a pull-down holds the
* output low while range is low. A NAND and inverter left the NAND's series
* node floating with both inputs low, which needed gmin stepping. The pass
* gate and pull-down are 2 um because the switches' gate overlap couples ref
* into this node, and a minimum gate's resistance there made the bank lossy.
.subckt trim_and out a b vdd vss
xni b_bar b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi b_bar b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnp out b a vss sg13_lv_nmos w=2u l=0.13u
xpp out b_bar a vdd sg13_lv_pmos w=2u l=0.13u
xnd out b_bar vss vss sg13_lv_nmos w=2u l=0.13u
.ends trim_and
