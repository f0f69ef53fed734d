* Fully differential two-stage Miller IF amplifier
.subckt if_amp inp inn outp outn vdd vss

* feedback network
* The inputs are the summing nodes. The 0.8 kohm input resistors sit in the
* mixer, ahead of its switches. With the LO running the mixer leaves the input
* pair's 0.5 pF as most of the summing node's load, and a smaller feedback
* capacitor lets the loop's gain rise from 5 to 15 MHz at the slow corners.
xrfp outn inp vss rsil w=0.5u l=909u                 $ 12.5 kohm, gain 15.6
xrfn outp inn vss rsil w=0.5u l=909u                 $ 12.5 kohm, gain 15.6
xcfp outn inp cap_cmim w=12u l=12u                   $ 0.22 pF, 58 MHz pole
xcfn outp inn cap_cmim w=12u l=12u                   $ 0.22 pF, 58 MHz pole

* level shift
* The summing nodes sit at 0.53 of the output common mode, a ratio of like
* resistors, so the mixer switches keep their overdrive at 1.08 V. A resistor
* rather than a MOS sink carries the 23 uA, for noise.
xrsp inp vss vss rsil w=0.5u l=1019u                 $ 14 kohm, 0.32 V
xrsn inn vss vss rsil w=0.5u l=1019u                 $ 14 kohm, 0.32 V

* input pair, bulk on its own tail
* The gate resistors are where the loop-gain bench breaks the loop. The pair
* is kept small because its gate capacitance with the shunt resistors sets a
* pole when the mixer leaves the inputs floating.
xrgp inp g1 vss rsil w=4u l=2u                       $ 6 ohm, test break
xrgn inn g2 vss rsil w=4u l=2u                       $ 6 ohm, test break
xm1 d1 g1 tail tail sg13_lv_pmos w=600u l=0.2u ng=60   $ 18 mS, 0.5 pF gate
xm2 d2 g2 tail tail sg13_lv_pmos w=600u l=0.2u ng=60   $ 18 mS, 0.5 pF gate
xmt tail vbp vdd vdd sg13_lv_pmos w=500u l=0.5u ng=50  $ 2.4 mA, 0.25 V headroom

* first-stage load, a diode for common mode only
xm3 d1 cm1 vss vss sg13_lv_nmos w=48u l=0.5u ng=8   $ low gm, low noise
xm4 d2 cm1 vss vss sg13_lv_nmos w=48u l=0.5u ng=8   $ low gm, low noise
xrl1 d1 cm1 vss rppd w=1u l=38u                     $ 10 kohm, stage gain
xrl2 d2 cm1 vss rppd w=1u l=38u                     $ 10 kohm, stage gain

* second stage
xm6 outp d1 vss vss sg13_lv_nmos w=30u l=0.5u ng=5  $ 0.75 mA, mirrors xm3
xm7 outn d2 vss vss sg13_lv_nmos w=30u l=0.5u ng=5  $ 0.75 mA, mirrors xm3
xm5 outp vcmfb vdd vdd sg13_lv_pmos w=80u l=0.3u ng=8  $ 0.8 mA, CMFB-trimmed
xm8 outn vcmfb vdd vdd sg13_lv_pmos w=80u l=0.3u ng=8  $ 0.8 mA, CMFB-trimmed

* Miller compensation
xrzp d1 zp vss rsil w=1u l=100u                     $ 700 ohm, LHP zero and margin at ss_bcs
xrzn d2 zn vss rsil w=1u l=100u                     $ 700 ohm, LHP zero and margin at ss_bcs
xccp zp outp cap_cmim w=33u l=33u                   $ 1.6 pF, 1.7 GHz GBW
xccn zn outn cap_cmim w=33u l=33u                   $ 1.6 pF, 1.7 GHz GBW

* output common-mode sense at vcm/2, reference at vdd/4
xrs1 outp scm vss rppd w=1u l=150u                  $ 39 kohm, light load
xrs2 outn scm vss rppd w=1u l=150u
xrs3 scm vss vss rppd w=1u l=150u
xrs4 scm vss vss rppd w=1u l=150u
xcs1 outp scm cap_cmim w=5u l=5u                    $ 37 fF, fast sense
xcs2 outn scm cap_cmim w=5u l=5u
xcs3 scm vss cap_cmim w=7u l=7u                     $ twice xcs1, same ratio
xrr1 vdd rr1 vss rppd w=1u l=150u                   $ matches the sense units
xrr2 rr1 rr2 vss rppd w=1u l=150u
xrr3 rr2 ref vss rppd w=1u l=150u
xrr4 ref vss vss rppd w=1u l=150u

* common-mode error amplifier
xmct ctail vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2  $ 100 uA
xrgc scm gc vss rsil w=4u l=2u                      $ 6 ohm, test break
xmc1 ca gc ctail ctail sg13_lv_pmos w=40u l=0.3u ng=4  $ weak inversion, gain
xmc2 cb ref ctail ctail sg13_lv_pmos w=40u l=0.3u ng=4 $ weak inversion, gain
xmn1 ca ca vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xmn3 cb cb vss vss sg13_lv_nmos w=5u l=0.5u ng=1    $ balances xmn1
xmn2 vcmfb ca vss vss sg13_lv_nmos w=10u l=0.5u ng=2   $ 100 uA at balance
xmpd vcmfb vcmfb vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 $ 1:8 to xm5

* constant-gm bias
xmb1 vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
xmb2 vbp vbn nrb vss sg13_lv_nmos w=16u l=1u ng=4   $ K = 4
xrb nrb vss vss rppd w=1u l=10u                     $ 2.65 kohm, 50 uA
xmb3 vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1
xmb4 vbn vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1

* start-up
xms1 su vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1  $ about 1 uA pull-up
xms2 su vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1   $ overpowers xms1 when live
xms3 vbp su vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ kicks vbp when dead

* estimated wire loads
xwsp inp vss cparasitic c=20f
xwsn inn vss cparasitic c=20f
xwd1 d1 vss cparasitic c=15f
xwd2 d2 vss cparasitic c=15f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
.ends if_amp
