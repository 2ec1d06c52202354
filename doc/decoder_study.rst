dac8 decoder study
==================

This study fixes the devices and sizes of the dac8 decoder on a schematic model of the whole
DAC before any decoder layout. It judges two targets at every locked corner and at the
crossings: settling of at most 170 ns at ss_lv, which keeps a third of the specification's
250 ns for the extracted layout, and a leakage error of at most 0.1 LSB at ff_lv.

The targets are not both met. The leakage error is 0.06 LSB at worst. No sizing of the
switches brings settling below about 250 ns at ss_lv, because the string's own RC, loaded by
the tap wiring and the switches' junctions, sets a floor near the target before any switch
resistance is counted. The sections below give the model, the chosen sizes, the figures at
every corner and crossing, and the three recorded attempts.

Model
-----

``benches/study/gen_study.tcl`` writes the model and its decks; ``make study`` runs them, one
ngspice thread a deck, and ``measure/study.py`` reads the results into
``build/study/report.csv``.

- The string: 256 units of ``sky130_fd_pr__res_high_po_5p73`` at l = 2 um, with 4 fF of wiring
  on every tap.
- The array stage: 32 rows of 18 low-Vt transmission gates, wired as in dac8's array table.
  The tap-side lines a, /a, A0, A1 and A2 are gated in each row by the row's select, so only
  the selected row's chains conduct. Every row line carries 15 fF of wiring.
- The 3-bit trees of the four groups and the 2-bit tree, with 15 fF on every tree node.
- The predecoder: each gate line is driven by a real CMOS inverter (standard Vt, l = 0.15 um):
  0.5/1 um for a row's gated lines, 2/4 um for the tree bit lines and 4/8 um for b, /b, s and
  /s, which also carry 200 fF of wire besides their 160 gates. The logic in front of each
  driver is ideal: a PWL source of the line's level, with the same 0.2 ns edge as the data.
- Both REF outputs are loaded by 0.5 pF.
- Every switch has its source and drain drawn 0.29 um long (``ad``, ``as``, ``pd``, ``ps``).
  Without them the kit model leaves out about half of a switch's junction capacitance (2.9 fF
  against 6.3 fF for a 4/8 um pair at 0.9 V, ss, -40 C).
- Each array switch is folded into two fingers, with the tap (first switch) or the row line
  (second switch) on the shared middle diffusion. That halves the junction on the string and
  on the row line, and it is worth 8 ns at ss_lv.
- ``rshunt = 1e12`` holds the floating nodes of unselected rows to the same reference at every
  corner.

The dc decks set each gate line straight to its rail, as a static driver leaves it. With the
drivers in, ngspice's operating point does not converge on this circuit and falls back to a
transient start for every code.

A test walks the model's switch graph for all 256 codes with the gate levels of the dc deck,
and finds exactly T[k + D0] on REF0 and T[k | 1] on REF1 (tests/test_study_model.py).

Corners and crossings
---------------------

=================  =====  ========  ======  ======
name               FETs   res, cap  VDD     temp
=================  =====  ========  ======  ======
tt                 tt     nominal   1.80 V  27 C
ss_lv              ss     high      1.62 V  -40 C
ss_hv              ss     high      1.98 V  85 C
ff_lv              ff     low       1.62 V  85 C
ff_hv              ff     low       1.98 V  -40 C
ss_1v62_85c        ss     high      1.62 V  85 C
tt_1v62_85c        tt     nominal   1.62 V  85 C
ff_1v98_85c        ff     low       1.98 V  85 C
ss_lv_reslow       ss     low       1.62 V  -40 C
ff_lv_reshigh      ff     high      1.62 V  85 C
=================  =====  ========  ======  ======

The first five are the locked corners; the rest are the crossings.

Benches
-------

Settling is one chained transient a corner. Each measured step starts from a code held for
500 ns, and before that the DAC is parked for 250 ns at the complement of the target, so that
stale row lines and tree nodes share their charge. The steps are those of dac8's settling list
(0 to 255, 255 to 0, 0 to 128, 128 to 0, 127 to 128, 63 to 64, 191 to 192) and four more: 255
to 112 and 255 to 116 (the largest falling steps into mid-string), 0 to 140 (the slowest
rising target by the string's Thevenin resistance) and 0 to 200 (a large step inside the top
group, whose switches have l = 1 um p-devices). Settling is the last time an output leaves
0.5 LSB around its settled value, from the code edge at half VDD on the data input. A step
whose output still moves in its last 20 ns fails the run.

The dc readings are operating points at codes 0, 1, 126, 127, 128, 129, 191, 192, 254 and 255;
the leakage error is each output's difference from the tap it selects, in LSB (1.4 V / 256).

The leakage deck biases one off low-Vt p-device with its source at 1.6 V, its drain at 0.9 V
and its gate at VDD, for each stage's device and for the 8 um references at l = 0.35 and 1 um.

The power-up deck raises VREFH to 1.6 V and VREFL to 0.2 V over 1 us while VDD floats with
10 kohm to ground, closes the supply at 4.9 us and ramps VDD to its corner value by 6 us.
