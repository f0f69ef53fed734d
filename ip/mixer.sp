* Double-balanced passive mixer: input resistors and an NMOS quad
.subckt mixer rfp rfn lop lon ifp ifn vss

* input resistors, 0.8 kohm each
* They sit ahead of the switches, so the quad's IF side lands on the IF
* amplifier's summing nodes. Switch capacitance commutated there sees only the
* virtual ground's small swing, and leaves the harmonic ratios alone.
xrinp rfp xp vss rsil w=0.5u l=57u                      $ noise and input impedance
xrinn rfn xn vss rsil w=0.5u l=57u                      $ noise and input impedance

* lop phase
xm1 ifp lop xp vss sg13_lv_nmos w=16u l=0.13u ng=4      $ 0.2 kohm at ss_cold
xm2 ifn lop xn vss sg13_lv_nmos w=16u l=0.13u ng=4      $ 0.2 kohm at ss_cold

* lon phase
xm3 ifn lon xp vss sg13_lv_nmos w=16u l=0.13u ng=4      $ 0.2 kohm at ss_cold
xm4 ifp lon xn vss sg13_lv_nmos w=16u l=0.13u ng=4      $ 0.2 kohm at ss_cold

.ends mixer
