* Complementary mixer LO driver
.subckt lo_buffer clk lop lon vdd vss

* in-phase path
* A pass gate stands in for the first inverter, so both paths have the same
* delay with one inversion less.
xtpn p1 vdd clk vss sg13_lv_nmos w=0.7u l=0.13u ng=1  $ falling crossing, with xn1p
xtpp p1 vss clk vdd sg13_lv_pmos w=1.58u l=0.13u ng=1  $ duty 50 % at ss_cold
xp2n p2 p1 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1  $ fanout about 2.5
xp2p p2 p1 vdd vdd sg13_lv_pmos w=2.15u l=0.13u ng=1  $ fanout about 2.5
xp3n p3 p2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ fanout about 5
xp3p p3 p2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1  $ fanout about 5
xp4n p4 p3 vss vss sg13_lv_nmos w=9.2u l=0.13u ng=2  $ fanout about 1.5
xp4p p4 p3 vdd vdd sg13_lv_pmos w=22.6u l=0.13u ng=6  $ P/N 2.45, equal crossings
xp5n lop p4 vss vss sg13_lv_nmos w=13.6u l=0.13u ng=4  $ 32 ps fall at ss_cold
xp5p lop p4 vdd vdd sg13_lv_pmos w=34u l=0.13u ng=9  $ 37 ps rise at ss_hot

* inverted path
xn1n n1 clk vss vss sg13_lv_nmos w=0.85u l=0.13u ng=1  $ rising crossing, with xtpp
xn1p n1 clk vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1  $ falling crossing, with xtpn
xn2n n2 n1 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1  $ copy of xp2n
xn2p n2 n1 vdd vdd sg13_lv_pmos w=2.15u l=0.13u ng=1  $ copy of xp2p
xn3n n3 n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ copy of xp3n
xn3p n3 n2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1  $ copy of xp3p
xn4n n4 n3 vss vss sg13_lv_nmos w=9.2u l=0.13u ng=2  $ copy of xp4n
xn4p n4 n3 vdd vdd sg13_lv_pmos w=22.6u l=0.13u ng=6  $ copy of xp4p
xn5n lon n4 vss vss sg13_lv_nmos w=13.6u l=0.13u ng=4  $ copy of xp5n
xn5p lon n4 vdd vdd sg13_lv_pmos w=34u l=0.13u ng=9  $ copy of xp5p

* edge alignment pairs
* None at p4/n4: the load there would slow the predrive edge, and the paths
* are already aligned by then.
xa1n n1 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ a third of stage 1
xa1p n1 p1 vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1  $ a third of stage 1
xb1n p1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ a third of stage 1
xb1p p1 n1 vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1  $ a third of stage 1
xa2n n2 p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ a third of stage 2
xa2p n2 p2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ a third of stage 2
xb2n p2 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ a third of stage 2
xb2p p2 n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ a third of stage 2
xa3n n3 p3 vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1  $ a third of stage 3
xa3p n3 p3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ a third of stage 3
xb3n p3 n3 vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1  $ a third of stage 3
xb3p p3 n3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ a third of stage 3
.ends lo_buffer
