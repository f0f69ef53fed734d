=======
Records
=======

Runs too long for CI are make targets, and their results stand here, failures
included. The two search records below run balance_search on the real-number
model (model/bilharm_model.sv) in Icarus, with the parameter files in
model/params/, which the ``model`` bench generated from block simulations at
each corner. Each search starts from reset, runs at 100 MHz with the LO 5 MHz
above, and strobes 9 half cycles after the beat, as the transistor search
bench does. The final balance is then read the way that bench reads it: the
model's comparator input at the strobe's beat phase, divided by the change
that a known sensor step makes, gives the residual in fF, and the residual row
takes it as a share of the range's air-to-full-scale span (50 fF in range 0,
160 fF in range 1). The sensor is lossless here.

Search sweeps
-------------

``make -j search-sweeps`` runs twelve cases at each of the four corners and in
both ranges: air, full scale, 10 % of the span beyond each end of the range,
two steps beyond each end of the bank, and 0.1 step either side of the
boundaries at the carries 15 to 16, 31 to 32 and 47 to 48. A boundary is the
sensor value that balances code k with round low, which the bench finds with
a second model instance. A case passes when the search finishes with round
high, at_limit low and the residual within 4 %. Beyond the bank's ends, at_limit
must rise with the code at 0 or 63, and at a boundary the code must land on
the side the sensor is on.

Run on the model at commit 4906e22, with the noise generator described below
and the parameter files that the ``model`` bench made for that commit, all 96
cases pass. The largest residual inside the bank is 1.89 % (ss_cold, range 0,
10 % below air). In range 0 the bank reaches far below air (code 0 balances near 2
fF at tt), so the case two steps below the bank's bottom has a negative sensor
capacitance. It checks the logic's at_limit only, and no sensor can reach it.

.. include:: records_sweeps.rst

Search with offset and noise
----------------------------

``make noise-search RUN=<whole run>`` spreads 500 sensor values evenly
from air to full scale in each range at tt. Each search is a chip of its own,
with a comparator offset drawn from the offset row's sigma (its 3-sigma figure
over three, from the 30 samples at ss_cold), and every decision has Gaussian
noise of the decision-noise row's rms at tt added at the latch. Both figures
are in fF and are referred to the model's comparator input through the slope
of the first search. The offsets and the decision noise come from one
xorshift32 and Box-Muller generator in the model with a fixed seed, because
Icarus's ``$dist_normal`` from a small seed gives correlated successive draws
for the first hundred or so (0.16 over the first 200 from seed 17). The same
500 values then run with the noise alone.

The inputs came from the whole run of 4906e22 (26.43 and 35.53 fF offset
sigma, 1.05 and 1.41 fF rms noise), and the record ran on the model at that
commit with its parameter files. With the offsets, which no cancellation
removes yet, only 30 of 500 searches in range 0 and 76 of 500 in range 1 end
within 4 %. With the noise alone, 470 of 500 in range 0 and all 500 in range 1
end within 4 %, and the worst are 6.1 % and 3.0 %. These are
the costs that the pending offset and decision-noise rows stand for
(doc/decision_path.rst).

.. include:: records_noise.rst

Conversion over the LO's start phase
------------------------------------

At a 0.1 GHz drive and a 5 MHz offset the LO's edges fall at only 21 places
in a drive cycle, 0.476 ns apart, so the harmonic ratios depend on where the
LO starts. ``make conv-phases`` runs ``conv`` at ss_hot, the corner nearest
the third-harmonic row's -9 dB bound, in both ranges. At 0.1 GHz the start
(lo_delay) steps through one spacing, 0.05 to 0.45 ns in 0.1 ns steps, and
each run adds its own start a quarter LO period later and lo_delay 0, as the
bench does. At 2 GHz the LO's edges sweep the drive cycle in 1.25 ps steps,
and three starts are run (0, 0.125 and 0.25 ns).

Run on commit 4906e22 (extracted bridge and mixer, other cells schematic),
every window meets the third-harmonic row. At 0.1 GHz h3_ratio spans -9.684
to -9.441 dB, worst at lo_delay 0.45 ns in range 1, 0.026 ns short of the
next start that puts the LO's edges on the drive's. At 2 GHz it spans -10.34
to -10.50 dB at ss_hot and -9.76 to -9.97 dB at ss_cold, and the three starts
differ by 0.16 dB at most. The bench's own start, 0.1 ns, read -9.61 dB at
ss_cold in range 0 in the whole run of 4906e22, so the start moves the ratio
at 2 GHz by up to 0.2 dB there. The 2 GHz runs at ss_cold were made by the
same ``signoff sim`` command on its own, after the rest of the target had run.

Earlier records
---------------

``make crossed`` (each block's shortest bench at six crossed corners) and
``make search-mismatch`` (the whole transistor search on 10 mismatch samples a
range at ss_cold) are recorded in doc/design_notes.rst. ``make model-1ghz``
compares the model with the transistors at a 1 GHz drive, and doc/model.rst
gives its result.
