* BILHARM reference trim bank
.subckt trim_bank ref floor t0 t1 t2 t3 t4 t5 round range vdd vss

* Unit cell (trim_unit): a 2.54 fF cap_cmim over a 0.6 um bottom-plate switch,
* about 0.5 fF when off. Each unit is its own instance with its own plate, as
* drawn, so extraction and mismatch see every unit. Bit k holds 2^k units.
* The switch is as wide as the reach allows: a wider one has less loss but a
* larger off floor, which lowers the step.

* set A, every range
xa0_00 ref t0 vss trim_unit
xa1_00 ref t1 vss trim_unit
xa1_01 ref t1 vss trim_unit
xa2_00 ref t2 vss trim_unit
xa2_01 ref t2 vss trim_unit
xa2_02 ref t2 vss trim_unit
xa2_03 ref t2 vss trim_unit
xa3_00 ref t3 vss trim_unit
xa3_01 ref t3 vss trim_unit
xa3_02 ref t3 vss trim_unit
xa3_03 ref t3 vss trim_unit
xa3_04 ref t3 vss trim_unit
xa3_05 ref t3 vss trim_unit
xa3_06 ref t3 vss trim_unit
xa3_07 ref t3 vss trim_unit
xa4_00 ref t4 vss trim_unit
xa4_01 ref t4 vss trim_unit
xa4_02 ref t4 vss trim_unit
xa4_03 ref t4 vss trim_unit
xa4_04 ref t4 vss trim_unit
xa4_05 ref t4 vss trim_unit
xa4_06 ref t4 vss trim_unit
xa4_07 ref t4 vss trim_unit
xa4_08 ref t4 vss trim_unit
xa4_09 ref t4 vss trim_unit
xa4_10 ref t4 vss trim_unit
xa4_11 ref t4 vss trim_unit
xa4_12 ref t4 vss trim_unit
xa4_13 ref t4 vss trim_unit
xa4_14 ref t4 vss trim_unit
xa4_15 ref t4 vss trim_unit
xa5_00 ref t5 vss trim_unit
xa5_01 ref t5 vss trim_unit
xa5_02 ref t5 vss trim_unit
xa5_03 ref t5 vss trim_unit
xa5_04 ref t5 vss trim_unit
xa5_05 ref t5 vss trim_unit
xa5_06 ref t5 vss trim_unit
xa5_07 ref t5 vss trim_unit
xa5_08 ref t5 vss trim_unit
xa5_09 ref t5 vss trim_unit
xa5_10 ref t5 vss trim_unit
xa5_11 ref t5 vss trim_unit
xa5_12 ref t5 vss trim_unit
xa5_13 ref t5 vss trim_unit
xa5_14 ref t5 vss trim_unit
xa5_15 ref t5 vss trim_unit
xa5_16 ref t5 vss trim_unit
xa5_17 ref t5 vss trim_unit
xa5_18 ref t5 vss trim_unit
xa5_19 ref t5 vss trim_unit
xa5_20 ref t5 vss trim_unit
xa5_21 ref t5 vss trim_unit
xa5_22 ref t5 vss trim_unit
xa5_23 ref t5 vss trim_unit
xa5_24 ref t5 vss trim_unit
xa5_25 ref t5 vss trim_unit
xa5_26 ref t5 vss trim_unit
xa5_27 ref t5 vss trim_unit
xa5_28 ref t5 vss trim_unit
xa5_29 ref t5 vss trim_unit
xa5_30 ref t5 vss trim_unit
xa5_31 ref t5 vss trim_unit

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
xb0_00 ref rt0 vss trim_unit
xb1_00 ref rt1 vss trim_unit
xb1_01 ref rt1 vss trim_unit
xb2_00 ref rt2 vss trim_unit
xb2_01 ref rt2 vss trim_unit
xb2_02 ref rt2 vss trim_unit
xb2_03 ref rt2 vss trim_unit
xb3_00 ref rt3 vss trim_unit
xb3_01 ref rt3 vss trim_unit
xb3_02 ref rt3 vss trim_unit
xb3_03 ref rt3 vss trim_unit
xb3_04 ref rt3 vss trim_unit
xb3_05 ref rt3 vss trim_unit
xb3_06 ref rt3 vss trim_unit
xb3_07 ref rt3 vss trim_unit
xb4_00 ref rt4 vss trim_unit
xb4_01 ref rt4 vss trim_unit
xb4_02 ref rt4 vss trim_unit
xb4_03 ref rt4 vss trim_unit
xb4_04 ref rt4 vss trim_unit
xb4_05 ref rt4 vss trim_unit
xb4_06 ref rt4 vss trim_unit
xb4_07 ref rt4 vss trim_unit
xb4_08 ref rt4 vss trim_unit
xb4_09 ref rt4 vss trim_unit
xb4_10 ref rt4 vss trim_unit
xb4_11 ref rt4 vss trim_unit
xb4_12 ref rt4 vss trim_unit
xb4_13 ref rt4 vss trim_unit
xb4_14 ref rt4 vss trim_unit
xb4_15 ref rt4 vss trim_unit
xb5_00 ref rt5 vss trim_unit
xb5_01 ref rt5 vss trim_unit
xb5_02 ref rt5 vss trim_unit
xb5_03 ref rt5 vss trim_unit
xb5_04 ref rt5 vss trim_unit
xb5_05 ref rt5 vss trim_unit
xb5_06 ref rt5 vss trim_unit
xb5_07 ref rt5 vss trim_unit
xb5_08 ref rt5 vss trim_unit
xb5_09 ref rt5 vss trim_unit
xb5_10 ref rt5 vss trim_unit
xb5_11 ref rt5 vss trim_unit
xb5_12 ref rt5 vss trim_unit
xb5_13 ref rt5 vss trim_unit
xb5_14 ref rt5 vss trim_unit
xb5_15 ref rt5 vss trim_unit
xb5_16 ref rt5 vss trim_unit
xb5_17 ref rt5 vss trim_unit
xb5_18 ref rt5 vss trim_unit
xb5_19 ref rt5 vss trim_unit
xb5_20 ref rt5 vss trim_unit
xb5_21 ref rt5 vss trim_unit
xb5_22 ref rt5 vss trim_unit
xb5_23 ref rt5 vss trim_unit
xb5_24 ref rt5 vss trim_unit
xb5_25 ref rt5 vss trim_unit
xb5_26 ref rt5 vss trim_unit
xb5_27 ref rt5 vss trim_unit
xb5_28 ref rt5 vss trim_unit
xb5_29 ref rt5 vss trim_unit
xb5_30 ref rt5 vss trim_unit
xb5_31 ref rt5 vss trim_unit

* range units
* 26 units switched on by range lift code 0 in range 1 to about 52 fF at tt,
* so the bank spends its span between air and full scale.
xr_00 ref range vss trim_unit
xr_01 ref range vss trim_unit
xr_02 ref range vss trim_unit
xr_03 ref range vss trim_unit
xr_04 ref range vss trim_unit
xr_05 ref range vss trim_unit
xr_06 ref range vss trim_unit
xr_07 ref range vss trim_unit
xr_08 ref range vss trim_unit
xr_09 ref range vss trim_unit
xr_10 ref range vss trim_unit
xr_11 ref range vss trim_unit
xr_12 ref range vss trim_unit
xr_13 ref range vss trim_unit
xr_14 ref range vss trim_unit
xr_15 ref range vss trim_unit
xr_16 ref range vss trim_unit
xr_17 ref range vss trim_unit
xr_18 ref range vss trim_unit
xr_19 ref range vss trim_unit
xr_20 ref range vss trim_unit
xr_21 ref range vss trim_unit
xr_22 ref range vss trim_unit
xr_23 ref range vss trim_unit
xr_24 ref range vss trim_unit
xr_25 ref range vss trim_unit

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
xfa0_00 floor vss vss trim_unit
xfa1_00 floor vss vss trim_unit
xfa1_01 floor vss vss trim_unit
xfa2_00 floor vss vss trim_unit
xfa2_01 floor vss vss trim_unit
xfa2_02 floor vss vss trim_unit
xfa2_03 floor vss vss trim_unit
xfa3_00 floor vss vss trim_unit
xfa3_01 floor vss vss trim_unit
xfa3_02 floor vss vss trim_unit
xfa3_03 floor vss vss trim_unit
xfa3_04 floor vss vss trim_unit
xfa3_05 floor vss vss trim_unit
xfa3_06 floor vss vss trim_unit
xfa3_07 floor vss vss trim_unit
xfa4_00 floor vss vss trim_unit
xfa4_01 floor vss vss trim_unit
xfa4_02 floor vss vss trim_unit
xfa4_03 floor vss vss trim_unit
xfa4_04 floor vss vss trim_unit
xfa4_05 floor vss vss trim_unit
xfa4_06 floor vss vss trim_unit
xfa4_07 floor vss vss trim_unit
xfa4_08 floor vss vss trim_unit
xfa4_09 floor vss vss trim_unit
xfa4_10 floor vss vss trim_unit
xfa4_11 floor vss vss trim_unit
xfa4_12 floor vss vss trim_unit
xfa4_13 floor vss vss trim_unit
xfa4_14 floor vss vss trim_unit
xfa4_15 floor vss vss trim_unit
xfa5_00 floor vss vss trim_unit
xfa5_01 floor vss vss trim_unit
xfa5_02 floor vss vss trim_unit
xfa5_03 floor vss vss trim_unit
xfa5_04 floor vss vss trim_unit
xfa5_05 floor vss vss trim_unit
xfa5_06 floor vss vss trim_unit
xfa5_07 floor vss vss trim_unit
xfa5_08 floor vss vss trim_unit
xfa5_09 floor vss vss trim_unit
xfa5_10 floor vss vss trim_unit
xfa5_11 floor vss vss trim_unit
xfa5_12 floor vss vss trim_unit
xfa5_13 floor vss vss trim_unit
xfa5_14 floor vss vss trim_unit
xfa5_15 floor vss vss trim_unit
xfa5_16 floor vss vss trim_unit
xfa5_17 floor vss vss trim_unit
xfa5_18 floor vss vss trim_unit
xfa5_19 floor vss vss trim_unit
xfa5_20 floor vss vss trim_unit
xfa5_21 floor vss vss trim_unit
xfa5_22 floor vss vss trim_unit
xfa5_23 floor vss vss trim_unit
xfa5_24 floor vss vss trim_unit
xfa5_25 floor vss vss trim_unit
xfa5_26 floor vss vss trim_unit
xfa5_27 floor vss vss trim_unit
xfa5_28 floor vss vss trim_unit
xfa5_29 floor vss vss trim_unit
xfa5_30 floor vss vss trim_unit
xfa5_31 floor vss vss trim_unit
xfb0_00 floor vss vss trim_unit
xfb1_00 floor vss vss trim_unit
xfb1_01 floor vss vss trim_unit
xfb2_00 floor vss vss trim_unit
xfb2_01 floor vss vss trim_unit
xfb2_02 floor vss vss trim_unit
xfb2_03 floor vss vss trim_unit
xfb3_00 floor vss vss trim_unit
xfb3_01 floor vss vss trim_unit
xfb3_02 floor vss vss trim_unit
xfb3_03 floor vss vss trim_unit
xfb3_04 floor vss vss trim_unit
xfb3_05 floor vss vss trim_unit
xfb3_06 floor vss vss trim_unit
xfb3_07 floor vss vss trim_unit
xfb4_00 floor vss vss trim_unit
xfb4_01 floor vss vss trim_unit
xfb4_02 floor vss vss trim_unit
xfb4_03 floor vss vss trim_unit
xfb4_04 floor vss vss trim_unit
xfb4_05 floor vss vss trim_unit
xfb4_06 floor vss vss trim_unit
xfb4_07 floor vss vss trim_unit
xfb4_08 floor vss vss trim_unit
xfb4_09 floor vss vss trim_unit
xfb4_10 floor vss vss trim_unit
xfb4_11 floor vss vss trim_unit
xfb4_12 floor vss vss trim_unit
xfb4_13 floor vss vss trim_unit
xfb4_14 floor vss vss trim_unit
xfb4_15 floor vss vss trim_unit
xfb5_00 floor vss vss trim_unit
xfb5_01 floor vss vss trim_unit
xfb5_02 floor vss vss trim_unit
xfb5_03 floor vss vss trim_unit
xfb5_04 floor vss vss trim_unit
xfb5_05 floor vss vss trim_unit
xfb5_06 floor vss vss trim_unit
xfb5_07 floor vss vss trim_unit
xfb5_08 floor vss vss trim_unit
xfb5_09 floor vss vss trim_unit
xfb5_10 floor vss vss trim_unit
xfb5_11 floor vss vss trim_unit
xfb5_12 floor vss vss trim_unit
xfb5_13 floor vss vss trim_unit
xfb5_14 floor vss vss trim_unit
xfb5_15 floor vss vss trim_unit
xfb5_16 floor vss vss trim_unit
xfb5_17 floor vss vss trim_unit
xfb5_18 floor vss vss trim_unit
xfb5_19 floor vss vss trim_unit
xfb5_20 floor vss vss trim_unit
xfb5_21 floor vss vss trim_unit
xfb5_22 floor vss vss trim_unit
xfb5_23 floor vss vss trim_unit
xfb5_24 floor vss vss trim_unit
xfb5_25 floor vss vss trim_unit
xfb5_26 floor vss vss trim_unit
xfb5_27 floor vss vss trim_unit
xfb5_28 floor vss vss trim_unit
xfb5_29 floor vss vss trim_unit
xfb5_30 floor vss vss trim_unit
xfb5_31 floor vss vss trim_unit
xfr_00 floor vss vss trim_unit
xfr_01 floor vss vss trim_unit
xfr_02 floor vss vss trim_unit
xfr_03 floor vss vss trim_unit
xfr_04 floor vss vss trim_unit
xfr_05 floor vss vss trim_unit
xfr_06 floor vss vss trim_unit
xfr_07 floor vss vss trim_unit
xfr_08 floor vss vss trim_unit
xfr_09 floor vss vss trim_unit
xfr_10 floor vss vss trim_unit
xfr_11 floor vss vss trim_unit
xfr_12 floor vss vss trim_unit
xfr_13 floor vss vss trim_unit
xfr_14 floor vss vss trim_unit
xfr_15 floor vss vss trim_unit
xfr_16 floor vss vss trim_unit
xfr_17 floor vss vss trim_unit
xfr_18 floor vss vss trim_unit
xfr_19 floor vss vss trim_unit
xfr_20 floor vss vss trim_unit
xfr_21 floor vss vss trim_unit
xfr_22 floor vss vss trim_unit
xfr_23 floor vss vss trim_unit
xfr_24 floor vss vss trim_unit
xfr_25 floor vss vss trim_unit
xfh0c floor fh0 cap_cmim w=1.25u l=1.25u
xfh0b vss fh0 cap_cmim w=1.25u l=1.25u
xfh0d fh0 vss vss vss sg13_lv_nmos w=0.6u l=0.13u
xfh0s fh0 vss vss vss sg13_lv_nmos w=0.6u l=0.13u
xfh1c floor fh1 cap_cmim w=1.25u l=1.25u
xfh1b vss fh1 cap_cmim w=1.25u l=1.25u
xfh1d fh1 vss vss vss sg13_lv_nmos w=0.6u l=0.13u
xfh1s fh1 vss vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends trim_bank

* unit cell
.subckt trim_unit top gate vss
xc top plate cap_cmim w=1.25u l=1.25u
xs plate gate vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends trim_unit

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
