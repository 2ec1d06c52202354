dac8 mismatch
=============

dac8's mismatch rows (inl_mc, dnl_mc, monotonic_mc and the stretch row dnl_fine_mc) hold the
dc bench's figures on every sample at tt. CI runs their 40 samples on the dc bench's short
form (doc/dac8_dc.rst). This note gives those samples and the runs with more samples.

Every figure below but the last section's is of the first decoder design, whose string has
2 um units. The second design's string has 1.5 um units (doc/dac8_layout.rst), and no
mismatch run outside CI has been made on it (section "Second design").

Commands
--------

``make mc SEEDS=400 SEED=1`` runs the rows on the dc bench, ``signoff sim
signoff/dac8_dc.toml dc --corner tt --samples 400 --seed 1``, one ngspice thread a run and
``DC_JOBS`` runs at once, and writes ``build/mc/report.txt`` with ``measure/mc.py``:

- the number of samples;
- the worst INL and DNL, each with its sample;
- the mean and sigma of INL and DNL over the samples;
- the count of non-monotonic samples, and each one by number.

A sample of the dc bench costs about 800 CPU-s (14,600 to 15,400 iterations), so 400 samples
come to some 89 CPU-hours, about 15 hours at the six runs that memory holds. That run has
not been made. ``make mc`` has been run with 40 samples (doc/dac8_dc.rst) and with 3.

Taps bench
----------

REF0 and REF1 draw no current at dc, so each code's outputs are two taps of the string, and
the INL and DNL of the 256 codes follow from the 257 tap voltages. ``benches/dac8_taps.sp``
holds code 0 and solves one operating point of the extracted dac8. ``measure/dac8_taps.py``
reads T0 and T256 on the VREFL and VREFH ports and T1 to T255 on dac8's nets t1 to t255,
gives each code the taps that ``code_taps`` names, and prints the dc bench's three figures
from the same ``dac_linearity``. ``make mc-taps SEEDS=400 SEED=1`` runs it under
``signoff/dac8_mc.toml``, whose stretch rows taps_inl_mc, taps_dnl_mc and
taps_monotonic_mc carry the samples, and writes the same report.

What the taps bench leaves out is the switches: their leakage, and a switch that fails to
conduct. At tt the nominal dc run stands 0.004 LSB from the ladder model and the taps read
0.0029 LSB against the dc bench's 0.0041 LSB, so at tt the switches move INL by about
0.001 LSB. The dc bench stays the rows' bench, and the corners where leakage matters are in
doc/dac8_dc.rst and doc/crossings.rst.

A run costs about 2 s of analysis (48 iterations) and 26 s of reading and expansion, about
30 CPU-s a sample against 800 on the dc bench (the mean over the 400 runs, three at once
beside other runs). The nominal run alone on the machine took 47 s of wall time for the
whole ``signoff sim``, extraction included, at 3.49 GB.

Both benches give the same samples
----------------------------------

For a given seed, ``signoff sim`` draws the same mismatch for both decks on the same
netlist, as the table shows. Sample by sample (``make mc SEEDS=3 SEED=1`` and the 40-sample run of
2026-12-23 on the dc bench, ``make mc-taps SEEDS=400 SEED=1`` on the taps):

=======  ==========  ========  ==========  ========
sample   INL, dc     INL,      DNL, dc     DNL,
         bench       taps      bench       taps
=======  ==========  ========  ==========  ========
10001    0.2076      0.2070    0.0313      0.0314
10002    0.1941      0.1944    0.0249      0.0249
10003    0.1577      0.1565    0.0248      0.0248
10014    (not kept)  0.0956    0.038       0.0376
=======  ==========  ========  ==========  ========

The 40-sample run kept only its worst samples in doc/dac8_dc.rst: INL 0.208 LSB at 10001 and
DNL 0.038 LSB at 10014. The taps read within 0.0012 LSB of the dc bench on every figure
compared.

Results
-------

``make mc-taps SEEDS=400 SEED=1`` on 2026-12-24, three runs at once beside the crossings:

=====================  =================  ======
figure                 value              limit
=====================  =================  ======
worst INL              0.286 LSB (10272)  0.5
INL mean, sigma        0.123, 0.038 LSB
worst DNL              0.048 LSB (10302)  0.25
DNL mean, sigma        0.028, 0.0034 LSB
non-monotonic samples  0 of 400
=====================  =================  ======

Every sample holds the INL, DNL and monotonic limits, and DNL stays under the stretch row's
0.1 LSB. The mean INL plus three sigma is 0.236 LSB.

Hand check. The unit steps of the first nine samples have a sigma of 0.92 % of an LSB
(0.85 to 0.98 %), with no correlation between neighbours (under 0.011 at lags 1, 2, 8 and
16 over 60 samples). For 256 independent units of that sigma:

- DNL: the largest of 256 draws averages 3.04 sigma (a numpy draw of 20,000 sets), 0.028
  LSB, against the mean worst DNL of 0.028 LSB.
- INL: the terminal-based error of a string of independent units is a Brownian bridge,
  whose largest excursion averages 0.87 sigma times the square root of 256, 0.128 LSB. A
  numpy draw of 20,000 such strings gives a mean of 0.123 LSB and a sigma of 0.038 LSB,
  against 0.123 and 0.038 LSB here.

So the mismatch that the kit's models give each unit accounts for the whole spread, and a
factor of two in either figure would show.

The 40 samples of the dc bench on 2026-12-23 read a worst INL of 0.208 LSB and a worst DNL
of 0.038 LSB, every sample monotonic (doc/dac8_dc.rst).

CI's 40 samples on the short form, in the clean-clone run of commit b729e64 on 2026-12-24,
read a worst INL of 0.261 LSB (sample 14) and a worst DNL of 0.037 LSB (sample 19), every
sample monotonic. A sample took 2,291 to 2,621 iterations, 69 to 94 s of analysis and 95 to
131 s of wall time, six runs at once. At tt the short form's decoder error spans under 0.001 LSB,
so each sample's figures are those of its 257 tap nets. Whether signoff run's samples 1 to 40
draw as ``make mc SEED=1``'s samples 10001 to 10040 was not checked, so the two sets of 40 are
not compared sample by sample.

Second design
-------------

The units of the second design are 1.5 um long at the same 5.73 um width. The kit's mismatch
of a unit scales as one over the square root of its area, so its sigma grows by the square
root of 2 / 1.5, 15 %, and with it every figure of the hand check above: a mean worst INL of
about 0.142 LSB with a sigma of 0.044 LSB, and a mean worst DNL of about 0.032 LSB. The 40
samples that CI runs at tt on the short form are the rows' only reading on this design. In
the clean-clone CI run of commit 5b87b4d (2026-12-25) they read a worst INL of 0.264 LSB
(sample 21), an INL mean of 0.149 LSB and sigma of 0.047 LSB, a worst DNL of 0.044 LSB
(sample 11), every sample monotonic. The mean and sigma lie within 7 % of the hand figures
above, and every sample holds inl_mc, dnl_mc and the stretch row dnl_fine_mc.
``make mc`` and ``make mc-taps`` were not run on it; ``make mc SEEDS=40`` alone costs about
40 x 800 CPU-s.
