* StrongARM comparator with input low-pass and SR latch
.subckt comparator inp inn clk out vdd vss

* input low-pass
* Its lag at 5 MHz, 28 deg, adds to the IF amplifier's 5 deg in the strobe
* timing: with both, nine half cycles after the registered beat put the strobe
* within 6 deg of the capacitive peak. A change of either lag moves the strobe.
xrp inp inp_f vss rppd w=0.5u l=46u b=0                     $ 23.6 kohm at tt
xrn inn inn_f vss rppd w=0.5u l=46u b=0                     $ 23.6 kohm at tt
xcp inp_f vss cap_cmim w=21.7u l=21.7u                      $ 0.71 pF, 9.5 MHz corner
xcn inn_f vss cap_cmim w=21.7u l=21.7u                      $ 0.71 pF, 9.5 MHz corner

* StrongARM latch
xmtail tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=4      $ low drop at ss_cold
xmip dip inp_f tail vss sg13_lv_nmos w=8u l=0.26u ng=4      $ double length for matching
xmin din inn_f tail vss sg13_lv_nmos w=8u l=0.26u ng=4      $ double length for matching
xmnp latn latp dip vss sg13_lv_nmos w=2u l=0.13u ng=2       $ regeneration gm
xmnn latp latn din vss sg13_lv_nmos w=2u l=0.13u ng=2       $ regeneration gm
xmpp latn latp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2       $ regeneration gm
xmpn latp latn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2       $ regeneration gm

* precharge
xmrlp latn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     $ small, reset is slow
xmrln latp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     $ small, reset is slow
xmrdp dip clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      $ small, reset is slow
xmrdn din clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      $ small, reset is slow

* latch output buffers
xmb1pn bufn1 latn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ light equal latch load
xmb1pp bufn1 latn vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ light equal latch load
xmb1nn bufp1 latp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ light equal latch load
xmb1np bufp1 latp vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 $ light equal latch load
xmb2pn setn bufn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb2pp setn bufn1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xmb2nn resetn bufp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb2np resetn bufp1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1

* NAND SR latch, holds between strobes
xmsp1 q setn vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1      $ minimum logic
xmsp2 q qb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xmsn1 q setn sq vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmsn2 sq qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrp1 qb resetn vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xmrp2 qb q vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xmrn1 qb resetn rq vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmrn2 rq q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output driver, with a dummy so that q and qb carry equal loads
xmon out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1          $ drives a buf_2 and wire
xmop out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          $ drives a buf_2 and wire
xmdn qdummy q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmdp qdummy q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends comparator
