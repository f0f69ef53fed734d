* Complementary bridge driver
.subckt drive_buffer clk dp dn vdd vss

* in-phase path
* A pass gate stands in for the first inverter, so both paths have the same
* delay with one inversion less.
xtpn p1 vdd clk vss sg13_lv_nmos w=1.2u l=0.13u ng=1  $ falling crossing, with xn1p
xtpp p1 vss clk vdd sg13_lv_pmos w=2.8u l=0.13u ng=1  $ duty 50 % at ss_cold
xp2n p2 p1 vss vss sg13_lv_nmos w=4.2u l=0.13u ng=1  $ fanout about 3
xp2p p2 p1 vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=2  $ fanout about 3
xp3n p3 p2 vss vss sg13_lv_nmos w=12u l=0.13u ng=3  $ fanout about 3
xp3p p3 p2 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7  $ fanout about 3
xp4n p4 p3 vss vss sg13_lv_nmos w=30u l=0.13u ng=8  $ 60 ps predrive at ss_cold
xp4p p4 p3 vdd vdd sg13_lv_pmos w=76u l=0.13u ng=19  $ P/N 2.5, equal crossings
xp5n dp p4 vss vss sg13_lv_nmos w=62u l=0.13u ng=16  $ 36 ps fall at ss_cold
xp5p dp p4 vdd vdd sg13_lv_pmos w=148u l=0.13u ng=37  $ 38 ps rise at ss_cold

* inverted path
xn1n n1 clk vss vss sg13_lv_nmos w=1.45u l=0.13u ng=1  $ rising crossing, with xtpp
xn1p n1 clk vdd vdd sg13_lv_pmos w=3.25u l=0.13u ng=1  $ falling crossing, with xtpn
xn2n n2 n1 vss vss sg13_lv_nmos w=4.2u l=0.13u ng=1  $ copy of xp2n
xn2p n2 n1 vdd vdd sg13_lv_pmos w=9.5u l=0.13u ng=2  $ copy of xp2p
xn3n n3 n2 vss vss sg13_lv_nmos w=12u l=0.13u ng=3  $ copy of xp3n
xn3p n3 n2 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7  $ copy of xp3p
xn4n n4 n3 vss vss sg13_lv_nmos w=30u l=0.13u ng=8  $ copy of xp4n
xn4p n4 n3 vdd vdd sg13_lv_pmos w=76u l=0.13u ng=19  $ copy of xp4p
xn5n dn n4 vss vss sg13_lv_nmos w=62u l=0.13u ng=16  $ copy of xp5n
xn5p dn n4 vdd vdd sg13_lv_pmos w=148u l=0.13u ng=37  $ copy of xp5p

* edge alignment pairs
* None at p4/n4: the load there would slow the predrive edge, and the paths
* are already aligned by then.
xa1n n1 p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ a third of stage 1
xa1p n1 p1 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1  $ a third of stage 1
xb1n p1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ a third of stage 1
xb1p p1 n1 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1  $ a third of stage 1
xa2n n2 p2 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1  $ a third of stage 2
xa2p n2 p2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1  $ a third of stage 2
xb2n p2 n2 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1  $ a third of stage 2
xb2p p2 n2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1  $ a third of stage 2
xa3n n3 p3 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=1  $ a quarter of stage 3
xa3p n3 p3 vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2  $ a quarter of stage 3
xb3n p3 n3 vss vss sg13_lv_nmos w=3.3u l=0.13u ng=1  $ a quarter of stage 3
xb3p p3 n3 vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2  $ a quarter of stage 3
.ends drive_buffer
