dac8 decoder study
==================

This study fixes the devices and sizes of the dac8 decoder on a schematic model of the whole
DAC before any decoder layout. It judges two targets at every locked corner and at the
crossings: settling of at most 170 ns at ss_lv, which keeps a third of the specification's
250 ns for the extracted layout, and a leakage error of at most 0.1 LSB at ff_lv.

The leakage target is met on the first model: the worst error is 0.049 LSB, at code 255 at
ff_lv. On the model brought up to the layout (section "The model against the layout") the
same design reads 0.113 LSB there and 0.124 LSB at code 248, as the extracted dac8 does. The settling
target is not: the chosen sizes settle in 241 ns at ss_lv, 71 ns over 170 ns and 9 ns under
the specification's 250 ns, on the schematic with estimated wiring. No sizing of the switches
reaches 170 ns, because the string's own RC, loaded by the tap wiring and the switches'
junctions, sets a floor of about 170 ns once the decoder's resistance is counted. The
sections below give the model, the chosen sizes, the figures at every corner and crossing,
and the recorded attempts.

Every figure below comes from ``make study`` at commit bfaf8b9 (run on 2026-12-22; the
report is doc/decoder_study.csv), unless its table names a ``make study-settle`` run.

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

The model against the layout
----------------------------

Before the second decoder design is chosen, the model is brought up to dac8 as laid out, and
it must read the layout's figures first. Two things were missing from it.

- The wiring. ``make study`` first runs ``measure.extracted_caps`` on dac8's C extraction
  (``signoff extract``; the runs below used the netlist of the full dc report, sha256
  87f1d523...) and writes build/extracted/dac8_study_caps.txt: each tap's, chain node's, row line's, tree node's and
  output's capacitance to ground, where nets outside the model (gate lines, supplies) count
  as ground, and each capacitance between two of these nodes as drawn. ``STUDY_CAPS`` names
  the file (the Makefile's default), and a node that the file lacks stops the generator.
- The fingers. dac8 draws every switch device in four fingers (1 um n and 2 um p in the
  array, 1.25 um and 2.5 um in the trees). The kit picks a model bin by the finger's width,
  and at ff_lv four 2 um p-fingers at l = 0.35 um leak about twice as much as one 8 um device.
  The model now draws four fingers too (``fingers`` setting), with the study's diffusion of
  the whole device shared among them. ``nf=4`` on one instance is no substitute: the kit's
  model stops with a negative mobility at ff for the 1.25 um bin. Since the second design's
  runs, one kit instance of the finger's width with ``m=4`` stands for the four (the kit's
  own model, so no rule of the project's cells applies): the step 0 to 127 at ss_lv reads
  285.4 ns against 288.7 ns with four instances and 291.6 ns on the extraction (-2.1 %),
  the dc readings at ff_lv at codes 247, 248 and 255 agree with four instances within
  1e-5 V, and a run costs 155 CPU-s against 1,058 CPU-s (2026-12-24, one run of each). The ron decks that ``make
  settle-decks`` reads draw four fingers as well; the committed full-form targets were picked
  with one device a switch, before this change.

The extracted wiring against the estimates (fF, coupling counted in full):

=====================  =========  ============  ===========  ==========
nodes                  estimate   mean          least        most
=====================  =========  ============  ===========  ==========
taps                   4          24.2          14.7 (t249)  46.8 (t240)
chain nodes            none       4.73          4.41         4.86
row lines              15         29.8          28.5         31.8
tree, first level      15         8.29          7.92         9.22
tree, second level     15         13.6          12.3         15.7
group outputs          15         14.7          13.6         16.4
2-bit tree, first      15         22.6          21.3         23.8
REF0, REF1             15         49.3, 47.8
=====================  =========  ============  ===========  ==========

Only 6 to 15 % of a node's wiring goes to the supplies. Most of the rest couples to
neighbouring taps and tree nodes, which move with it, and a fifth to a half to the gate lines.
Counted in full to ground, the wiring reads the step 0 to 127 at ss_lv in 329.5 ns; with the
coupling between model nodes drawn as it is extracted, in 264.3 ns; with the fingers as
well, in 288.7 ns.

The model's match, runs of 2026-12-24, against the extraction of the same layout:

=========================================  ==============  ==============  =========
figure                                     layout model    extraction      miss
=========================================  ==============  ==============  =========
ss_lv, step 0 to 127, slower output        288.7 ns        291.6 ns        -1.0 %
ff_lv, REF0 at code 248 against its tap    +0.124 LSB      +0.124 LSB      < 0.001
ff_lv, REF0 at code 255                    -0.113 LSB      -0.113 LSB      < 0.001
ff_lv, REF0 at code 247                    -0.022 LSB      -0.022 LSB      < 0.001
first model, ss_lv, step 0 to 127          245.3 ns        291.6 ns        -15.9 %
first model, ff_lv, code 248               +0.060 LSB      +0.124 LSB      -0.064
first model, ff_lv, code 255               -0.049 LSB      -0.113 LSB      +0.064
=========================================  ==============  ==============  =========

The dc figures are REF0 against the ideal tap, 0.2 V + k x 1.4 V / 256. The extraction's
come from ``signoff sim`` of the dc bench cut to codes 247, 248 and 255 at ff_lv on the same
netlist (2026-12-24); at code 248 the full form's model error, 0.1237 LSB, is the same
figure. The settle figure of the extraction is the full settle bench's (``make settle`` of
2026-12-23). Both targets hold: 5 % on the step and 0.03 LSB on the leakage error. The first
study's 0.049 LSB at ff_lv came from one-device switches. With the layout's fingers the same
design reads 0.113 LSB at code 255 and 0.124 LSB at code 248, so the fingers' model bin, not
the wiring, made the difference.

Each locked corner's slowest step of the full settle bench, on the layout model (one
transient a corner with that step alone, after its park, 2026-12-24) and on the extraction
(``make settle`` of 2026-12-23, doc/dac8_settling.rst):

======  ==========  ============  ==========  ======
corner  step        layout model  extraction  miss
======  ==========  ============  ==========  ======
tt      0 to 152    226.3 ns      217.3 ns    +4.1 %
ss_lv   0 to 127    288.7 ns      291.6 ns    -1.0 %
ss_hv   0 to 152    256.4 ns      247.2 ns    +3.7 %
ff_lv   0 to 127    203.1 ns      200.5 ns    +1.3 %
ff_hv   0 to 152    175.3 ns      170.3 ns    +2.9 %
======  ==========  ============  ==========  ======

At ff_lv_reshigh the layout model reads REF0 at code 248 0.146 LSB above its ideal tap, as
the extraction did (doc/crossings.rst). The model reads high by up to 4 % at the corners
other than ss_lv. Its coupling to the gate lines is grounded, while in the layout those
lines finish switching early in the step. Whether that accounts for the difference was not
checked.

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
ss_1v98_m40c       ss     high      1.98 V  -40 C
=================  =====  ========  ======  ======

The first five are the locked corners; the rest are the crossings. ss_1v98_m40c came with the
second decoder design, since a p-device passing the top of the string is weakest there, and
the first study's tables below have no row for it.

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

Chosen devices and sizes
------------------------

All switches are low-Vt transmission gates, ``nfet_01v8_lvt`` at l = 0.15 um and
``pfet_01v8_lvt`` at the p length of the stage.

======================================  =========  =========  ==========
stage                                   n w (um)   p w (um)   p l (um)
======================================  =========  =========  ==========
array, both switches of a chain         4          8          0.35
3-bit trees of groups 0 to 2            5          10         0.35
3-bit tree of group 3 (rows 24 to 31)   5          10         1
2-bit tree                              5          10         1
======================================  =========  =========  ==========

The row cell ``dacrow`` (blocks/dacrow.tcl, signed off in signoff/dacrow.toml) and dac8
draw each array switch as four fingers of 1/2 um, with the tap or the row line on the two
inner strips and the chain node on the other three, as the study assumes. The row cell
first had them the other way round, which left three quarters of an unfolded switch's
junction on the tap. The 2-bit tree and the top group's tree see terminals within
0.4 V of VDD when off, so their p-devices are long; at l = 0.5 um the leakage error at
ff_lv reaches 0.10 to 0.11 LSB (attempts below). The array of the top group keeps
l = 0.35 um: its off switches see at most 2 LSB across them in the selected row, and the
dc readings at codes 191 to 255 stay within 0.06 LSB.

Figures at every corner and crossing
------------------------------------

Settling is the slowest of the eleven measured steps, the slower of REF0 and REF1. The
leakage error is the worst dc reading of either output against its tap, over the ten codes.

=================  ==========  ===============  ==============  ==========
corner             settling    slowest step     leakage error   at code
=================  ==========  ===============  ==============  ==========
tt                 184.5 ns    0 to 200         0.000 LSB       128
ss_lv              241.0 ns    255 to 116       0.000 LSB       126
ss_hv              215.7 ns    0 to 128         0.000 LSB       127
ff_lv              173.9 ns    0 to 128         -0.049 LSB      255
ff_hv              143.0 ns    255 to 116       0.000 LSB       0
ss_1v62_85c        241.1 ns    0 to 128         -0.002 LSB      255
tt_1v62_85c        208.5 ns    0 to 128         -0.007 LSB      255
ff_1v98_85c        166.3 ns    0 to 128         0.000 LSB       129
ss_lv_reslow       198.2 ns    255 to 116       -0.002 LSB      191
ff_lv_reshigh      229.3 ns    0 to 128         -0.049 LSB      255
=================  ==========  ===============  ==============  ==========

At ss_lv the other steps read: 0 to 128 in 239 ns, 255 to 112 in 232 ns, 0 to 140 in 238 ns,
0 to 200 in 210 ns, 191 to 192 in 154 ns, 127 to 128 in 36 ns and 0 to 255 in 41 ns. The
outputs settle within 0.054 LSB of their taps' ideal voltages at the end of every step at
every corner. The error of 0.000 LSB at the cold and fast-hot-high corners is below the
printed resolution.

Off-leakage of each stage's p-device with its source at 1.6 V and VDD at 1.62 V, ff_lv:

=====================================  ===========
device                                 leakage
=====================================  ===========
array, 8 um at l = 0.35 um             454 nA
3-bit tree, 10 um at l = 0.35 um       567 nA
top tree and 2-bit tree, 10 um, 1 um   4.7 nA
reference 8 um at l = 0.35 um          454 nA
reference 8 um at l = 1 um             3.75 nA
=====================================  ===========

The 8 um references repeat the design review's figures (454 nA and about 4 nA), which a
separate deck of the review produced: a second simulation of the same bias. At tt and the
cold corners every device leaks under 10 pA.

The wide low-Vt devices at l = 0.35 um leak as much as the first plan's tree did. Their
errors stay small because none of them stands off between the top of the string and a
selected path. The dc readings at codes 191 and 192, the top of group 2, read at most
0.005 LSB, and in the selected row of the top group an off array switch has at most 2 LSB
across it.

Attempts
--------

Every attempt below is one ``make study-settle`` run at ss_lv with the named sizes and
transitions, between commits 5d46a78 and 2037a38; the sizes not named are the generator's
defaults of that time, given before each table. Settling is the slower of REF0 and REF1.
The chosen sizes are attempt 3's with the array at 4/8 um for both switches and the top
tree's and 2-bit tree's p-devices at 10 um (attempt 4, the last rows of the second table).

Attempt 1, the plan's sizes, and attempt 2, wider array switches (array 3/6 um unless named,
trees 4/8 um, top tree and 2-bit tree 4/24 or 5/30 um at l = 1 um, unfolded):

==================================================================  ==========  ============
sizes                                                               step        settling
==================================================================  ==========  ============
plan: array 1/2, trees 4/8, top tree and 2-bit tree 4/24            0 to 128    304.2 ns
array 3/6, trees 4/8, top tree and 2-bit tree 5/30                  0 to 128    262.6 ns
==================================================================  ==========  ============

Attempt 3, folded array switches and wider trees, and attempt 4, narrower long p-devices in
the top group (defaults: array 3/6 um tap side and 4/8 um row-line side, folded; trees
5/10 um; top tree and 2-bit tree 5/30 um at l = 1 um):

==================================================================  ==========  ============
change from the defaults                                            step        settling
==================================================================  ==========  ============
none                                                                0 to 128    252.3 ns
array 4/8 both switches                                             0 to 128    253.2 ns
array 2/4 tap side                                                  0 to 128    254.8 ns
row-line side 6/12                                                  0 to 128    253.6 ns
array 4/8 and 6/12, trees 6/12                                      0 to 128    255.0 ns
array 6/12 both, trees 6/12                                         0 to 128    262.5 ns
array 4/8 and 8/16, trees 8/16                                      0 to 128    262.0 ns
unfolded                                                            0 to 128    260.0 ns
none                                                                0 to 200    307.2 ns
top tree and 2-bit tree p 60 um                                     0 to 200    416.9 ns
top tree and 2-bit tree p 20 um                                     0 to 200    260.2 ns
top tree and 2-bit tree p 15 um                                     0 to 200    238.3 ns
top tree and 2-bit tree p 10 um                                     0 to 200    220.4 ns
top tree and 2-bit tree p 6 um                                      0 to 200    215.6 ns
top tree and 2-bit tree p 15 um at l = 0.75 um                      0 to 200    215.8 ns
top tree and 2-bit tree p 15 um at l = 0.5 um                       0 to 200    192.4 ns
top tree and 2-bit tree p 20 um at l = 0.5 um                       0 to 200    206.0 ns
bit drivers 8/16 um, top tree and 2-bit tree p 10 um                0 to 200    219.3 ns
==================================================================  ==========  ============

The whole chain at every corner with the attempt 3 defaults read 274 ns at ss_lv, 283 ns at
ss_hv and 298 ns at ss_1v62_85c, each on the step 0 to 200.

Leakage of the top options, from the generator's ``dc_ff_lv.sp`` and ``dc_ff_lv_reshigh.sp``
with those sizes alone: p 15 um at l = 1 um reads 0.049 LSB, at l = 0.75 um 0.059 LSB, at
l = 0.5 um 0.102 LSB, and p 20 um at l = 0.5 um 0.112 LSB, each at code 255 and the same at
both corners.

What the attempts show:

- Wider array switches stop paying at about 3/6 um: each one adds junction capacitance to its
  tap in every row, and the string has to charge it.
- Wider trees are slower too, for the same reason on the row lines and tree nodes.
- The long p-devices of the top group are slow because of their size, not their resistance.
  A 30 um by 1 um device holds a channel charge comparable to the load's, which the string
  must supply when it turns on. Halving their width speeds the step 0 to 200 by 90 ns, and
  stronger drivers on their gate lines change nothing.
- A shorter top p-device would be faster still, but its leakage passes 0.1 LSB at l = 0.5 um.

Why 170 ns is out of reach
--------------------------

The floor decks hold the string alone at ss_lv with tap 128 joined to 1 pF (both loads)
through one resistor, from 0.2 V:

=================  ===============  ============
tap wiring         switch           settling
=================  ===============  ============
none               100 ohm          95.8 ns
4 fF a tap         100 ohm          126.9 ns
4 fF a tap         10 kohm          168.4 ns
12 fF a tap        100 ohm          191.0 ns
12 fF a tap        10 kohm          222.6 ns
=================  ===============  ============

With an ideal decoder the string itself takes 127 ns. A tap of the real array carries its
4 fF of wiring and the junction of its first switch, about 4 fF for a 4/8 um pair folded on
the tap, and the path through seven switches at ss_lv, -40 C and mid-scale is several kohm:
both move the figure towards the 12 fF and 10 kohm rows. Wider switches lower the resistance
and raise the capacitance in step, so no sizing closes the gap. The remaining levers are
outside this study's remit: a lower unit resistance (which the half-length fault's margin
forbids), fewer switches in series, or a lower estimate of the tap wiring once the layout
exists.

Hand check of the floor: at ss_lv the string draws 26.0 uA (rstring256's signoff run), so it
is 1.4 V / 26.0 uA = 53.8 kohm and tap 128 sees 13.45 kohm. With 100 ohm of switch and
1 pF, one time constant is 13.55 ns, and 0.5 LSB of a 128 LSB step takes ln 256 = 5.55 of
them: 75 ns. The kit's own poly-to-substrate capacitance, about 0.76 pF spread over the
string, adds about R C / 8 = 5.1 ns to the time constant, which gives 103 ns against the
simulated 95.8 ns.

Second review, case 2
---------------------

The case holds. With the chosen sizes the falling step 255 to 116 is the slowest step at
ss_lv, ff_hv and ss_lv_reslow, 2 to 4 ns behind 0 to 128, and with the top group's first
sizes (attempt 3) the step 0 to 200 inside the top group was the slowest at every corner, up
to 298 ns. Neither step is in the plan's list. The settle bench of dac8 must carry both, and
its pending row says so.

Power-up
--------

With VREFH at 1.6 V and VDD floating behind 10 kohm, the p+ of the switches on the high taps
forward-biases into their n-wells. VDD rises to 0.80 V at tt and 0.90 V at ff, 1.98 V, 85 C,
and VREFH supplies 144 uA and 158 uA (peaks 186 uA and 171 uA), five times the string's
normal current. Once VDD is up the current falls to 29.4 uA and 33.4 uA. This is twice the
first plan's 69 uA, because the chosen array switches are four times as wide. The dac8
datasheet must require VDD on first and off last, with neither reference above VDD + 0.3 V.

The row cell's own bench (benches/dacrow_select.sp) holds row 0's taps at 1.556 to 1.6 V and
reads E and O against the taps they select at each local code: 0.097 LSB at worst, at ff_lv,
against the 0.1 LSB of its row, a thin margin that the top group's array devices set. With
the taps at mid-scale and 1 uA drawn, a chain of two switches reads 7.6 kohm at ss_lv
(``signoff run signoff/dacrow.toml`` on 2026-12-22).

In CI
-----

``make study-ci`` runs the reduced form of the study in about a minute of wall time on two
cores: the dc readings at ff_lv, which fail the run when an error passes 0.1 LSB, and the
step 0 to 128 at ss_lv, which is printed. It read 246.7 ns and 0.049 LSB when it was added,
and reads the same on 2026-12-24. It runs the first study's model (``STUDY_CAPS=`` and
``fingers=1``), whose figures it guards. On the layout model the first design reads 0.113 LSB
at ff_lv and would fail the check, which is the same fact as dac8's pending model_agreement
row, and each dc deck costs about ten times as much.
