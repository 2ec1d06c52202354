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

The section "Second decoder design" chooses the devices, widths and unit length of the
second design on the model brought up to the layout. Its best attempt misses the settling
targets on the step 0 to 192 (272.3 ns at ss_lv against 225 ns) and the leakage target by
0.005 LSB; it meets the string current and area targets.

Every figure of the first design's sections comes from ``make study`` at commit bfaf8b9 (run
on 2026-12-22; the report is doc/decoder_study.csv), unless its table names a ``make
study-settle`` run or a later run.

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

Second decoder design
---------------------

The first design misses two rows on its extraction: settling at ss_lv (291.6 ns on the step 0
to 127 against the specification's 250 ns) and the ladder model error at ff_lv (0.124 LSB
against 0.1 LSB). The plan's section "Second decoder design" gives each switch the devices
that suit the voltages it passes and sees, by its group on the string, and sets the targets
below. Every figure in this section comes from the layout model of section "The model against
the layout" (the extraction's wiring, four fingers a device as one instance with ``m=4``),
unless its row says otherwise.

===========================================  ====================  ==========
figure                                       corners               target
===========================================  ====================  ==========
settling, every step run                     five locked corners   225 ns
settling, the same steps                     every crossing        250 ns
ladder model error (REF against ideal tap)   ff_lv, ff_lv_reshigh  0.05 LSB
string current                               ff_hv                 42.5 uA
area estimate                                                      80,000 um2
===========================================  ====================  ==========

How the runs were made
~~~~~~~~~~~~~~~~~~~~~~

Each attempt is a design table under benches/study/designs/ (one line a stage and group:
n width, p width and p length, a width of 0 leaving the device out), read by
``gen_study.tcl`` through ``STUDY_DESIGN``. ``benches/study/run_design.sh`` writes the decks
of a table with the layout's wiring (build/extracted/dac8_study_caps.txt, from the extraction
with sha256 87f1d523...), runs them one ngspice thread a deck, and writes settle.csv and
dc.csv. The settling steps of a run are chained three or four to a transient; each starts
after a park at the complement of its target (250 ns) and a hold of the start code (300 ns,
``from_ns=300``), and is read over 500 ns. The dc readings are operating points at codes 0,
1, 63, 64, 126, 127, 128, 129, 191, 192, 247, 248, 254 and 255; the error is REF against the
ideal tap, 0.2 V + k x 1.4 V / 256. All runs are of 2026-12-24 and 2026-12-25.

What the devices do
~~~~~~~~~~~~~~~~~~~

One-device probes (benches/study/probes/, each run once in a study folder on 2026-12-24):

============================================================  ==========  ==========  ==========
ss_lv, gate fully on, 1 mV across, kohm                       n 10/0.15   p 10/0.35   p 10/1
============================================================  ==========  ==========  ==========
at T127 (0.894 V)                                             11.94       2.62        21.47
at T192 (1.245 V)                                             3.4e6       0.69        2.07
============================================================  ==========  ==========  ==========

==========================================================  ======  ======  ======  ======
ff_lv, p at W/L = 10, source at T255, gate and well at VDD  l 0.35  l 0.5   l 0.75  l 1
==========================================================  ======  ======  ======  ======
off current, nA                                             161.7   17.1    4.6     3.3
==========================================================  ======  ======  ======  ======

- A p-device at l = 1 um is nine times weaker at mid-string than one at 0.35 um of the same
  width (its threshold is higher), and only three times weaker at T192. Group 2's switches
  and the lower half's last level pass mid-string, so a long p-device there costs the most.
- At the same W/L the off current falls ten times from l = 0.35 to 0.5 um and five times
  more to 1 um. Beyond 0.75 um a longer device buys little. The study's leakage deck reads
  its 8 um reference at l = 1 um at 3.75 nA with the source at 1.6 V and the drain at
  0.9 V (the first design's table of off-leakage above); scaled to W/L = 8, the probe
  reads 2.66 nA at 6 mV less of source and 0.41 V less across the device, a second
  simulation that agrees within the 25 % that the bias accounts for.
- The ron deck of the chosen table (four fingers of 4 um with ``m=4``) reads the lower
  half's 16 um n-only switch at 10.1 kohm at T127, against 7.5 kohm scaled from the single
  10 um probe: the narrow fingers' model bin has the higher threshold. The p-devices of the
  two decks agree within 8 % (0.75 against 0.69 kohm at T192, 2.23 against 2.07 kohm).

Which off devices leak into a selected path follows from the decoder's gating. Only the
selected row's chains conduct, so the row lines and 3-bit trees of the other groups float,
and so does the other half's cluster on the off side of the last level. The run with every
node saved (below) shows them well away from REF: at code 192 the lower cluster stays at
0.54 V against REF's 1.25 V, so an off device of the last level has most of a half's range
across it. An off
p-device leaks its full subthreshold current when its higher terminal is within a few tens of
mV of VDD: at ff_lv that is the path itself at codes 248 to 255 (1.556 to 1.594 V against
1.62 V). So near the top the leaking devices are the off p-devices of the 2-bit tree's last
level (REF against the lower cluster, 0.7 V below), of group 2's first level (the upper
cluster against group 2's node) and of the top group's own tree and array (a few LSB across
them). The n-devices there see their gates 1.2 V or more below both terminals and do not leak.

Attempts
~~~~~~~~

Attempt A, the plan's starting choice (benches/study/designs/a.txt): group 0 low-Vt n only;
groups 1 and 2 transmission gates with p at l = 0.35 um, group 2's last tree level and its
first level of the 2-bit tree at l = 1 um; group 3 p at l = 1 um in the array too; the 2-bit
tree's last level at l = 1 um; the first design's widths (array 4/8 um, trees 5/10 um).

Attempt B (b.txt): A with every p-device outside group 3 at l = 0.35 um, the last level
6/12 um.

Attempt C (c.txt): the p-devices at l = 1 um kept only where an off switch touches a path
that reaches 1.6 V (group 3, group 2's first level of the 2-bit tree, the upper half's last
level); group 2's last tree level back to l = 0.35 um; wide n-devices beside the long
p-devices (group 3 6 to 8 um, the 2-bit tree 10 to 20 um) for the large step from 0.2 V; the
lower half's last level n only at 30 um, so that no p-device leaks from REF when the top
group is selected.

Attempt D (d.txt): C's devices at A's widths, since C's wide n-devices made the steps into
the top group slower (below): group 3 and the 2-bit tree 5/10 um, group 2's first level of
the 2-bit tree 8/10 um, the lower half's last level n only at 16 um, the upper half's 8/10 um.

Attempt E (e.txt): D with a p-device of 10 um at l = 1 um back beside the lower half's
n-device on the last level, after D failed the falling steps from the far code at a 1.5 um
unit (section "The unit length" and below).

Attempt F (f.txt): E with the top group's long p-devices narrower, 4 um in the array and
6 um in the 3-bit tree, to test whether their gate charge or their resistance sets the step
0 to 192.

Attempt G (g.txt): E with the lower half's p-device on the last level at 5 um, for less
leakage at code 255.

Attempts D to G were run at the chosen 1.5 um unit (section "The unit length"), except D's
first runs, which the table below gives at 2 um.

Settling at ss_lv, unit 2 um, slower output (ns):

=========  =======  =======  =======  =======
step       A        B        C        D
=========  =======  =======  =======  =======
0 to 64                      131.5    124.1
0 to 127   264.7    (231.3)  260.6    255.1
0 to 128   305.2    (229.3)  265.4    274.0
0 to 152   284.2             281.8    273.0
0 to 192   303.1    (277.1)  314.5    304.7
0 to 200   278.6             294.5    285.1
=========  =======  =======  =======  =======

B's figures in brackets are on the first study's estimated wiring (4 fF a tap, 15 fF a node),
a run made before ``run_design.sh`` took the layout's wiring by default; B was not rerun,
since its leakage rules it out. At 1.5 um, ss_lv, slower output: D 0 to 127 221.6, 0 to 128
243.9, 0 to 192 271.2 ns, 255 to 127 422.7 ns; E 224.9, 239.1, 272.3 and 217.0 ns; F 0 to
192 297.0 ns; G 225.2, (not run), 271.2 and 221.8 ns. A's 0 to 128 is the run that followed 0 to 192 in one
transient (301.9 ns after 0 to 127 in the earlier run); its other figures are of one earlier
run of 2026-12-24. At ss_1v62_85c, C and D read 334.5 and 322.9 ns on 0 to 192 and 315.7 and
305.7 ns on 0 to 200; at ss_hv 294.6 and 290.6 ns on 0 to 192.

Ladder model error at ff_lv, worst code (ff_lv_reshigh reads the same to 0.001 LSB in every
attempt):

=========  ==============  =========================================
attempt    error           where
=========  ==============  =========================================
first      +0.124 LSB      code 248 (the extraction reads the same)
A          -0.055 LSB      code 255
B          -1.092 LSB      code 255; -0.96 at 254, -0.56 at 248, +0.074 at 127
C          -0.038 LSB      code 255; -0.031 at 254, -0.011 at 247
D          -0.038 LSB      code 255, as C (2 um unit)
E          -0.055 LSB      code 255; -0.046 at 254 (1.5 um, as all below)
F          -0.091 LSB      code 255
G          -0.051 LSB      code 255; -0.042 at 254
=========  ==============  =========================================

What the attempts show:

- B's short p-devices near REF leak a microampere at the top: a 12 um p-device at
  l = 0.35 um stands off between REF and the lower cluster. B is out, whatever its speed.
- C and D meet the leakage target with 0.012 LSB to spare, because the lower half's last
  level has no p-device standing off between REF at 1.594 V and the lower cluster, which
  floats well below it. E puts a 10 um one back, for the falling steps (below), and reads -0.055 LSB; G's
  5 um reads -0.051 LSB. That device alone is worth 0.013 to 0.017 LSB at code 255 (D's
  figure is at 2 um, E's and G's at 1.5 um).
- The step into the top group, 0 to 192, is the slowest in every attempt, and no device
  choice at a 2 um unit brings it under 303 ns. One run with every node saved (attempt C, 0 to 192 alone,
  ss_lv) shows why. Before the step the top group's tree and row lines float at 0.65 to
  0.67 V. When the 2-bit tree switches, REF (0.5 pF at 0.2 V) and those nodes share their
  charge with the string: T192 falls from 1.250 V to 0.711 V within 3 ns, T128 to 0.750 V and
  T224 to 1.207 V. REF then follows T192 within a few mV from 100 ns after the edge, and T192
  itself is 32 mV low at 150 ns and 6 mV low at 250 ns. The step is set more by the
  string recovering its charge through its own resistance, with 24 fF of wiring on every
  tap, than by the switches' resistance.
- Wider n-devices (C) add junction capacitance to REF and the tree nodes, which the string
  must charge too: C reads 10 ns slower than D on 0 to 192 though its path resistance is
  lower.
- The top group's long p-devices still cost time: on D at 1.5 um, 0 to 191, which ends at
  the same voltage through group 2's short p-devices, reads 191.9 ns at ss_lv against
  271.2 ns for 0 to 192. Narrower ones are no cure: F reads 0 to 192 in 297.0 ns at ss_lv
  and 311.7 ns at ss_1v62_85c (E: 272.3 and 286.3 ns), and its leakage error at ff_lv
  reaches -0.091 LSB at code 255, since the same leakage now crosses a path of higher
  resistance. Halving every capacitance on the taps (a probe of the wiring lever, with the
  extraction's file edited) reads 0 to 192 on D at 1.5 um in 260.4 ns against 271.2 ns.
- One-device switches must be judged on the falling step from the far code, as the plan
  says. With the lower half's last level n only, D at 1.5 um reads 255 to 127 in 422.7 ns
  at ss_lv, still 0.12 LSB off at the end of its 500 ns, and 387.0 ns at ss_lv_reslow;
  255 to 116 reads 314.3 ns. REF's charge lifts the n-device's source, the lower cluster,
  and turns it off. E's p-device at l = 1 um brings 255 to 127 to 217.0 ns and 255 to 116
  to 227.8 ns at ss_lv, for 3 to 12 ns more on 0 to 127 at the other corners.

The unit length
~~~~~~~~~~~~~~~

Since the string sets the slowest step, the unit is shortened. half_length_unit's reading
and the string current on the schematic string (the study's halfunit decks, 2026-12-24):

=========  ==============================  ===============================
unit       string current at ff_hv         half_length_unit, weakest corner
=========  ==============================  ===============================
2 um       34.81 uA                        -0.298 LSB (ff_hv, ss_lv_reslow)
1.5 um     40.93 uA                        -0.263 LSB (ff_hv, ss_lv_reslow)
1.32 um    43.70 uA                        -0.247 LSB (ff_hv, ss_lv_reslow)
=========  ==============================  ===============================

At 1.32 um the string draws 43.7 uA at ff_hv, over the 42.5 uA target, and the fault reads
inside the 0.25 LSB limit at ff_hv and ss_lv_reslow: the plan's floor of 1.32 um rests on
an estimate of the unit's resistance that the kit's model does not bear out. The current
target is met down to about 1.40 um. Hand check: the currents give
R = 63.0 ohm + 47.06 ohm/um x L at ff_hv, so 1.5 um gives 133.6 ohm against 157.1 ohm
(x 0.850, 34.81 uA / 0.850 = 40.94 uA, as simulated); the fault's unit of half length is
then 98.3 ohm, and its step reads 98.3 / 133.6 - 1 = -0.264 LSB.

Attempt D at ss_lv, slower output (runs of 2026-12-24, ``unit_l`` setting):

=========  ==========  ==========
unit       0 to 128    0 to 192
=========  ==========  ==========
2 um       274.0 ns    304.7 ns
1.5 um     245.2 ns    271.2 ns
1.4 um     239.2 ns    264.4 ns
=========  ==========  ==========

The unit is set to 1.5 um. It takes 11 % off the slowest step; 1.4 um would take 7 ns more
off a gap of about 45 ns, with the string current 0.06 uA under its target and the fault
0.006 LSB past its limit, margins that the layout's wiring and the kit's spread would eat.
At 1.5 um the current keeps 1.6 uA of margin and the fault 0.013 LSB.

The chosen design
~~~~~~~~~~~~~~~~~

Attempt E with a 1.5 um unit (benches/study/designs/chosen.txt; ``unit_l=1.5``). All
devices are low Vt, n at l = 0.15 um; widths in um, a dash for a device left out:

==========================================  ===========  ===========  ============  ============
stage                                       group 0      group 1      group 2       group 3
                                            T0 to T64    T64 to 128   T128 to 192   T192 to 256
==========================================  ===========  ===========  ============  ============
array, both switches of a chain: n / p      4 / -        4 / 8        4 / 8         4 / 8
p length                                                 0.35         0.35          1
3-bit tree, three levels: n / p             5 / -        5 / 10       5 / 10        5 / 10
p length                                                 0.35         0.35          1
2-bit tree, first level: n / p              5 / -        5 / 10       8 / 10        5 / 10
p length                                                 0.35         1             1
last level, lower and upper half: n / p     16 / 10      16 / 10      8 / 10        8 / 10
p length                                    1            1            1             1
==========================================  ===========  ===========  ============  ============

The last level has one switch a half, shared by its two groups. Widths grow toward REF:
4/8 um at the taps, 5/10 um in the trees, 8 to 16 um n on the last
level, whose junctions land beside the 0.5 pF load. Each device keeps dac8's four fingers.
A switch of one device is still a switch in the sizing report (18 a row, 14 a 3-bit tree;
tests/tcl/sizing.test).

Area estimate: dac8 is 194.05 um x 257.43 um (50,042 um2, doc/dac8_layout.rst). If every
p-finger of every array switch at l = 1 um lengthened its row by the 0.65 um it gains, a row
of 18 switches in four fingers would grow by 46.8 um, and the block would be 240.9 um x
257.43 um, 62,000 um2, under the 80,000 um2 target. The group 0 rows lose their p-devices and
the shorter unit narrows the string; neither is counted. This is an estimate, not a
layout.

Figures at every corner and crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs of 2026-12-25 on the layout model, ``run_design.sh`` with ``STUDY_CHUNK=4`` and
``STUDY_SIZES="from_ns=300 unit_l=1.5"``: attempt E at every corner and crossing with eight
steps (0 to 64, 0 to 127, 0 to 128, 0 to 192, 255 to 63, 255 to 112, 255 to 116, 255 to
127) and the dc readings at 14 codes. The steps whose path E shares with D (the upper half
and group 2's and 3's trees: 0 to 140, 0 to 152, 0 to 191, 0 to 193, 0 to 200, 128 to 0, 191
to 192, 255 to 0) are D's runs at 1.5 um: E adds one p-device beside the lower half's
n-device on the last level, and its 0 to 192 reads within -0.3 and +1.1 ns of D's at
every corner and crossing. D ran 0 to 152 and 0 to 200 at all eleven,
0 to 140 at the five locked corners, 255 to 0 at tt, ss_lv and ss_hv, and 0 to 191, 0 to
193, 128 to 0 and 191 to 192 at tt and ss_lv only: the rest of the full settle bench's list,
and each corner's slowest target with the codes on either side from 255, were not run on
the chosen design.

Settling is the slower of REF0 and REF1; the leakage error is the worst dc reading of either
output against its ideal tap:

=================  =============  ==========  ==========  =================  ===============
corner             slowest step   settling    target      next slowest       leakage error
=================  =============  ==========  ==========  =================  ===============
tt                 0 to 192       231.9 ns    225 ns      0 to 193, 217.2    -0.002 (191)
ss_lv              0 to 192       272.3 ns    225 ns      0 to 193, 256.7    -0.002 (191)
ss_hv              0 to 192       253.7 ns    225 ns      0 to 200, 239.8    -0.002 (191)
ff_lv              0 to 192       203.1 ns    225 ns      0 to 200, 188.1    -0.055 (255)
ff_hv              0 to 192       168.2 ns    225 ns      0 to 200, 160.1    -0.002 (191)
ss_1v62_85c        0 to 192       286.3 ns    250 ns      0 to 200, 266.6    -0.004 (192)
tt_1v62_85c        0 to 192       245.8 ns    250 ns      0 to 200, 227.0    -0.011 (255)
ff_1v98_85c        0 to 192       176.2 ns    250 ns      0 to 200, 165.6    -0.002 (191)
ss_lv_reslow       0 to 192       225.9 ns    250 ns      0 to 200, 206.8    -0.002 (191)
ff_lv_reshigh      0 to 192       250.3 ns    250 ns      0 to 200, 231.0    -0.055 (255)
ss_1v98_m40c       0 to 192       243.4 ns    250 ns      0 to 200, 225.5    -0.002 (191)
=================  =============  ==========  ==========  =================  ===============

The next slowest column is D's run (0 to 193 and 0 to 200). At ss_lv E's other steps read
0 to 64 105.4, 0 to 127 224.9, 0 to 128 239.1, 255 to 63 156.9, 255 to 112 227.5, 255 to
116 227.8 and 255 to 127 217.0 ns, and D's 0 to 140 239.4, 0 to 152 240.0, 0 to 191 191.9,
0 to 200 249.6, 128 to 0 5.1, 191 to 192 180.7 and 255 to 0 8.0 ns. At the end of each of E's steps
the outputs stand within 0.064 LSB of their ideal taps (the measure's offset column; the
largest is 255 to 127 at ff_lv_reshigh, 500 ns after the edge, where the dc reading at code
127 reads +0.019 LSB); D's 255 to 127 at ss_lv, 0.123 LSB, is the failure described
above. The string
draws 40.93 uA at ff_hv at the 1.5 um unit (section "The unit length").

What it misses
~~~~~~~~~~~~~~

E is the best of the seven attempts, and it misses:

- Settling, 225 ns at the locked corners: 231.9 ns at tt (6.9 ns over), 272.3 ns at ss_lv
  (47.3 ns over, and 22.3 ns over the specification's 250 ns) and 253.7 ns at ss_hv
  (28.7 ns over, 3.7 ns over the specification). ff_lv and ff_hv hold, with 21.9 and
  56.8 ns to spare.
- Settling, 250 ns at the crossings: 286.3 ns at ss_1v62_85c (36.3 ns over) and 250.3 ns at
  ff_lv_reshigh (0.3 ns over). The other four hold.
- Ladder model error, 0.05 LSB at ff_lv and ff_lv_reshigh: -0.0549 LSB at code 255
  (0.0049 LSB over; 0.045 LSB inside the specification's 0.1 LSB). G reads -0.0512 LSB at a
  5 um p-device, and settles within 5 ns of E where it ran (ss_lv and ss_lv_reslow); it is
  the alternative if the layout's own run of the leakage confirms it, but it was not run at
  the other corners and is not chosen here.
- String current (40.93 uA against 42.5 uA) and the area estimate (about 62,000 um2 against
  80,000 um2) hold.

All misses are on the step 0 to 192, the step into the top group, and the analysis above
says why no device choice reaches 225 ns: the step is set by the string recovering the
charge that REF and the top group's floating row lines and tree draw from it, through the
string's own resistance with 24 fF of wiring on every tap, and by the gate charge of the
top group's long p-devices, which the leakage target needs. The levers left are the layout's:
less wiring on the taps and row lines (halving the taps' capacitance took 10.8 ns off on D),
and shorter row lines and tree nodes. The
first design, for comparison, reads 291.6 ns at ss_lv on its extraction and +0.124 LSB at
ff_lv.

dac8 is now built with E (doc/dac8_layout.rst). On its extraction, ``make settle`` and
``make dc`` of 2026-12-25 read 0 to 192 within 5 % of this model at every corner run, and
255 to 128, which the study did not run on E, is the slowest step at ss_lv at 274.1 ns. The
model error at ff_lv reads 0.0747 LSB at code 255, 36 % more than here, partly because
the layout draws the trees in five and ten fingers (doc/dac8_settling.rst, "Against the
study's model"). The layout's row lines and taps carry about a quarter more capacitance
than the first design's, since the group-3 switches widen every array slot, and the
settling did not follow it.

Power-up
~~~~~~~~

The study's power-up deck on the chosen design (VREFH and VREFL up over 1 us with VDD
floating behind 10 kohm, VDD ramped from 4.9 us; attempt E's decks, 2026-12-25):

=============  ===================  ===========  =============  ===================
corner         VREFH, VDD floating  peak         VDD reached    VREFH, VDD up
=============  ===================  ===========  =============  ===================
tt             141.6 uA             182.1 uA     0.77 V         34.7 uA
ff_1v98_85c    157.4 uA             172.5 uA     0.88 V         39.4 uA
=============  ===================  ===========  =============  ===================

The first design read 144 and 158 uA with VDD at 0.80 and 0.90 V (section "Power-up"
above, on the first study's model), and attempt D, without the lower half's p-device on the
last level, 129.7 and 145.6 uA. The p+ of the switches on the upper taps still
forward-biases into the n-wells, and VDD is pulled to about half its value.
The rule for the datasheet stands: VDD on first and off last, neither reference above VDD + 0.3 V. With VDD
up the current is the string's own at 1.5 um (34.67 uA at tt and 39.39 uA at ff_1v98_85c
on the halfunit decks).
