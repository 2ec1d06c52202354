dac8 settle bench
=================

The settle bench steps dac8's code and reads how long REF0 and REF1 take to come within
0.5 LSB of their final values, both outputs loaded with 0.5 pF. It runs on the C extraction
of dac8 in two forms. The full form (``make settle``) holds the decoder study's eleven steps
and each corner's slowest target, with long holds, at the five locked corners and five
crossings. The short form runs in CI on ``signoff/dac8.toml`` and judges the settling row at
the five locked corners.

On the layout as built (unit length 2 um) the settling row is not met: the full form reads
291.6 ns at ss_lv against the specification's 250 ns, and the short form in CI reads the
same step. The other locked corners hold on the full form, ss_hv with 2.8 ns to spare, which
a different code history can take (section "Short form").

Bench
-----

``benches/settle/gen_settle.tcl`` writes each deck and its schedule. The deck drives D0..D7
of dac8 from PWL sources at VDD level with 0.2 ns edges, so that the code passes through the
project's own predecoder. Each code is held for its hold time, and its edge starts 1 ns into
the hold. VREFH is 1.6 V and VREFL 0.2 V. The transient keeps at most 2 ns between time
points, so a 0.5 LSB crossing read between two points moves by under 1 % of 250 ns.

Each measured step runs park, from, to. The park is the far code 255 - to, so that the
target's stale row lines and tree nodes share their charge; "from" is then held until it has
settled. A park equal to "from" is left out, and a code already at the end of the chain is
not held twice, so that a step's target serves as the next step's park where it can.

``measure/dac8_settle.py`` reads ``settle.raw`` against the schedule. It checks that each
changed data bit crosses half VDD at the code edge, and measures settling from that edge to
the last time an output leaves 0.5 LSB around its final value. The final value is the limit
of a decaying exponential through the samples 40 ns, 20 ns and 0 ns before the hold ends; a
tail flatter than 1/32 of the band is its own final value. Judged on its last sample
instead, a step that settles 50 ns before a 300 ns hold ends reads about 12 ns early
(tests/test_dac8_settle.py). A step whose output ends its hold outside its band, or whose
tail does not decay, prints the hold length as a lower bound of ``settle_ns``. The row then
fails and the run stands.

A final value more than 2 LSB from the output's tap voids the run, since an output cut off
from its tap would otherwise read as settled at once. The worst INL of the dc bench is
0.233 LSB (doc/dac8_dc.rst), and every run above reads well inside this.

The post prints each step's settling for REF0 and REF1, ``settle_ns``, the slowest of them,
and the step it came from, and writes ``steps.csv`` beside the run.

Slowest targets
---------------

A target is slow where its path from the tap to REF has the most resistance. For every code
and output, ``measure/settle_targets.py`` adds the string's Thevenin resistance at the tap,
the two switches of the array stage, the three of the 3-bit tree and the two of the 2-bit
tree, each switch at the tap's voltage. The switch and unit resistances come from the
decoder study's ``ron`` decks, one switch of each stage with both terminals swept over the
string's voltages. ``make settle-decks`` writes the targets to ``benches/settle/targets.csv``
and a full-form deck for each corner.

=============  ======  ======  ============
corner         code    output  path (kohm)
=============  ======  ======  ============
tt             192     REF0    20.5
ss_lv          127     REF0    50.1
ss_hv          194     REF1    21.8
ff_lv          152     REF1    19.0
ff_hv          197     REF0    14.1
ss_1v62_85c    138     REF1    28.8
tt_1v62_85c    145     REF0    23.2
ff_1v98_85c    206     REF1    14.2
ss_lv_reslow   127     REF0    46.9
ff_lv_reshigh  151     REF0    22.2
=============  ======  ======  ============

The cold slow corners put the target at mid-string, where the transmission gates are
weakest. The other corners put it in the top group, whose p-devices are 1 um long. The path
resistance names the slowest step only at ss_lv. At the other locked corners a step to
another corner's target is slower by 3 to 10 ns (0 to 152 at tt, ss_hv and ff_hv, 0 to 127
at ff_lv), because the load that the tap's neighbours and the tree nodes hang on the path
does not follow the resistance. Each locked corner's full-form deck therefore holds the
targets of all five locked corners, from 0 and from 255. A crossing's deck holds its own
target.

Full form
---------

``make settle`` of 2026-12-23, on the layout of commit 4309677, gives each step's settling
in ns, the slower of REF0 and REF1 (``benches/settle/full_report.csv``, which make settle
writes):

=============  =====  =====  =====  =====  =====
step           tt     ss_lv  ss_hv  ff_lv  ff_hv
=============  =====  =====  =====  =====  =====
0 to 255       43.5   46.3   53.1   42.3   30.9
255 to 0       9.0    11.8   10.5   10.1   6.1
0 to 128       202.6  281.6  235.7  186.8  157.9
128 to 0       7.5    9.1    8.5    8.0    5.1
127 to 128     105.0  166.8  122.4  129.4  94.9
63 to 64       70.2   70.4   75.8   41.7   59.5
191 to 192     158.8  166.9  182.1  25.9   115.8
255 to 112     202.0  277.2  230.6  189.6  160.6
255 to 116     203.9  286.9  232.7  191.8  161.9
0 to 140       204.9  270.2  234.2  185.4  161.9
0 to 200       205.3  237.5  236.1  180.7  159.4
0 to 127       211.4  291.6  243.8  200.5  166.7
255 to 127     201.6  277.7  228.0  183.6  159.3
0 to 152       217.3  268.5  247.2  194.0  170.3
255 to 152     212.3  248.1  240.8  189.0  165.8
0 to 192       215.0  249.7  243.8  194.8  164.4
255 to 192     179.3  201.3  209.8  167.9  142.7
0 to 194       214.3  249.0  244.5  189.8  165.1
255 to 194     167.2  187.8  194.9  159.3  132.6
0 to 197       207.8  241.1  238.1  184.9  160.8
255 to 197     162.5  181.4  190.8  157.4  129.7
slowest        217.3  291.6  247.2  200.5  170.3
=============  =====  =====  =====  =====  =====

Every step was read inside its hold, so no figure is a lower bound. The row fails at ss_lv,
and ss_hv holds by 2.8 ns. A step's reading depends on the chain before it by a few ns: in
the first full form, with each corner's own target only, 0 to 194 read 247.3 ns at ss_hv
against 244.5 ns here, and 0 to 192 read 218.6 ns at tt against 215.0 ns. The park sets the
stale nodes far from the target, but it does not make them the worst that some code history
can leave.

CROSSINGS

Each crossing ran its own deck with its own target:

==============  ==========  =============
crossing        slowest     step
==============  ==========  =============
ss_1v62_85c     272.6       255 to 138
tt_1v62_85c     234.3       0 to 145
ff_1v98_85c     180.1       0 to 128
ss_lv_reslow    241.2       0 to 127
ff_lv_reshigh   259.6       0 to 151
==============  ==========  =============

ss at 1.62 V and 85 C and ff at 1.62 V and 85 C with high resistors miss the 250 ns as well. The specification's row is judged at the
locked corners, so the crossings are printed here and are not in CI's short form.
``make crossings`` runs the step 0 to 127 alone at each crossing (doc/crossings.rst). It reads
280.4 ns at ss_1v62_85c and 271.6 ns at ff_lv_reshigh, slower than those decks' own targets,
and 243.9 ns at ss_lv_reslow, where the full form read 241.2 ns for the same step after
another history.

Short form
----------

``benches/dac8_settle.sp`` holds the steps through the most tree branches (127 to 128, 63 to
64, 191 to 192, 0 to 255 and 255 to 0) and each locked corner's slowest step in the
committed report (0 to 152 and 0 to 127), 17 codes of 300 ns, 5.1 us in all. ``make
settle-short`` writes it from the report, and a test fails when it lacks a locked corner's
slowest step of the committed report.

The first short form came from the first full form and held 0 to 192, 0 to 127, 0 to 194,
0 to 152 and 0 to 197 (26 codes, 7.8 us). On the clean-clone CI run of commit 4309677 it read:

======  ==========  =============
corner  step        settling (ns)
======  ==========  =============
tt      0 to 192    220.8
ss_lv   0 to 127    293.7
ss_hv   0 to 152    250.5
ff_lv   0 to 127    201.2
ff_hv   0 to 152    171.4
======  ==========  =============

That run found 0 to 152 slower than the full form's slowest step at ss_hv, and 0 to 127 at
ff_lv, which led to the second full form above. At ss_hv it read 0 to 152 at 250.5 ns,
3.3 ns slower than the full form, after a different history of codes.

The short form of 17 codes, on the clean-clone CI run of commit ebb9324:

======  ==========  =============  =============
corner  step        settling (ns)  full form (ns)
======  ==========  =============  =============
tt      0 to 152    219.7          217.3
ss_lv   0 to 127    293.0          291.6
ss_hv   0 to 152    249.8          247.2
ff_lv   0 to 127    201.9          200.5
ff_hv   0 to 152    170.9          170.3
======  ==========  =============  =============

The row fails at ss_lv. At ss_hv it holds by 0.2 ns, and the same step read 250.5 ns in the
first short form, so ss_hv has no margin either. The short form reads 0.6 to 2.6 ns slower
than the full form, since in its chain 0 to 152 and 0 to 127 follow the branch steps.

Checks against a second simulation
----------------------------------

- The step 0 to 128 at ss_lv reads 246.7 ns on the decoder study's schematic model with its
  estimated wiring (``make study-ci``) and 281.6 ns on the extracted dac8. The extraction
  adds 14 %, which is in keeping with its wiring capacitance beyond the study's estimates.
- The hand sum of the path resistances above is checked on a table of round values in the
  tests, and the slowest target by path resistance is the slowest measured step at every
  locked corner.
- The string current at ff_hv from the kit's unit resistance (157.10 ohm at l = 2 um, from
  the ron deck) is 1.4 V / (256 x 157.10 ohm) = 34.81 uA, against 34.8 uA of the dc bench's
  full run (doc/dac8_dc.rst).

rc and c extraction
-------------------

The slowest step at ss_lv, 0 to 127 after a park at 128, ran once on each extraction
(``benches/settle/rc_ss_lv.sp``; bench ``settle_rc`` of ``signoff/dac8_rc.toml`` and
``settle_c`` of ``signoff/dac8_settle.toml``):

===============  ==========  ==========  ==========  ==========
step             c, REF0     c, REF1     rc, REF0    rc, REF1
===============  ==========  ==========  ==========  ==========
0 to 127         294.98      295.47      306.13      306.09
255 to 116       277.78      279.46      283.35      285.14
===============  ==========  ==========  ==========  ==========

The 255 to 116 pair ran first, with 139 as its park, from the study's slowest step, before
the full form named 0 to 127. The wire resistance adds 10.7 ns to the slowest step at
ss_lv, 3.6 %, so the settling row needs more than 11 ns of margin on the C extraction. It has
none today, since it is not met at ss_lv. The same step alone reads 295.5 ns against 291.6 ns
inside the full form's chain, where it follows other steps. The rc run cost 2,566 iterations
and 1,450 s of analysis for 1.1 us, against 2,033 and 81 s on the C extraction.

Planted fault
-------------

``tests/faults/tree_eighth_width.patch`` draws every switch of the 3-bit and 2-bit trees at
one eighth of its width (n 5 um at 0.625 um, 8 um at 1 um and 16 um at 2 um, p 10 um at
1.25 um, a switch without a p-device still without one), in the slots of the full-width
switches and in the netlist alike. The patched layout is DRC and LVS clean.

On the second design's full-form deck at ss_lv (``signoff sim signoff/dac8_settle.toml
settle_ss_lv --corner ss_lv`` on a patched copy, 2026-12-25), 8 of the 33 steps do not
settle within their 500 ns holds (lower bounds of 500 ns, 0 to 128 among them), and 0 to
192 reads 463.8 ns against 271.6 ns without the fault. The fault therefore pushes settling
well past 250 ns at ss_lv. On the first design it read the same way (six of thirteen steps
over 500 ns at ss_lv, and 206.0 ns at ff_hv, where it did not fail the row).

It is entered as fault ``tree_eighth_width`` of ``signoff/dac8.toml`` on the settling row,
which the short form's lower bound of 300 ns fails at ss_lv. The design as built fails the
same row at ss_lv, so signoff judges no catch: its faults check reports that the row fails
without the fault, and the fault stands in ``signoff/pending`` until the row is met. It
still runs at the five corners in every CI pass.

Unit length
-----------

The project's own target is 225 ns at ss_lv, 10 % under the specification's 250 ns. The
levers are short tree and row-line wiring, then the unit length. The string current at
ff_hv must stay at or under 42.5 uA.

=====  ===================================  =====================  ===================  ================
try    lever                                settling, ss_lv (ns)   string, ff_hv (uA)   worst INL, 40 mc
=====  ===================================  =====================  ===================  ================
0      as built, l = 2 um                   291.6 (0 to 127)       34.8                 0.208 LSB
1      l = 1.4 um, gap 1.37 um              253.5 (0 to 127)       42.42 (kit, hand)    not run
=====  ===================================  =====================  ===================  ================

Try 0 is ``make settle`` above and the dc bench's full run and 40 samples (doc/dac8_dc.rst).
Try 1 was built on a copy with ``-length 1.4 -gap 1.37`` for the string and ``-length 1.4``
for the decoder. It is LVS clean, but DRC finds 192 met4 spacing errors where the rows' E and
O lines meet the tree column, which the assembly does not yet place for this pitch. Its
settling comes from the full form at ss_lv on that copy, and its string current from the
kit's unit resistance at ff_hv (128.91 ohm). The dc bench and the mismatch samples were not
run on it.

The shorter unit takes 38 ns off the slowest step at ss_lv, 13 %, close to the study's
ratio of 213 ns to 247 ns between the two lengths. It still misses the specification's
250 ns by 3.5 ns, and 1.4 um is the shortest unit that keeps the string at ff_hv under
42.5 uA (1.32 um gives 43.7 uA without the wiring, which the C extraction leaves out). The
unit therefore stays at 2 um for now: the unit alone cannot reach 225 ns, its layout is not
DRC clean yet, and a change of unit needs new dc and mismatch runs of several hours each.
The wiring lever, which comes first, is not tried yet. The steps at ss_lv are all slower
than the study because of the extracted wiring capacitance (0 to 128 reads 247.3 ns at
1.4 um against the study's 213 ns at that length), so the tree and row-line wiring is where the
next attempt goes.

Cost
----

Each run on the extracted dac8 holds 3.49 GB. The first full form's thirteen steps, 13.1 us
of chain, took 24,757 to 25,934 Newton iterations and 935 to 978 s of analysis at each
corner, four to six runs at once. The second, with 21 steps and 21.9 us, took 41,751 to
43,514 iterations and 1,737 to 1,828 s, two to five runs at once. That is 72 to 83 s a
microsecond of chain, about 2,000 iterations a microsecond.

The short form of 5.1 us at ss_lv, alone on the machine (``signoff sim signoff/dac8.toml
settle --corner ss_lv``, extraction included), took 10,439 iterations, 428 s of analysis, 470
CPU-s and 7 min 53 s, at 3.49 GB. That is three times the 150 CPU-s target; the 2 ns largest
step and the 300 ns holds set the floor, about 84 s a microsecond here.

CI on a clean clone of commit ebb9324 (8 cores, 23,604 MB available, ``signoff run -j 6``)
took 1,893 s in all:

=========  =======
stage      seconds
=========  =======
install    4
tools      0
build      7
test       214
study      90
edges      17
ladder     170
pending    0
signoff    1,391
total      1,893
=========  =======

In the signoff stage, dac8 took its layout checks (LEF 4 s, LVS, DRC and extraction 23 to
24 s each), spec 502 s for the five short-form runs at once (427 to 452 s of analysis each),
and faults 847 s, of which tree_eighth_width is the rebuild, the extraction and its five runs
in two waves. The earlier run of commit 4309677, with the 7.8 us short form and three
full-form runs of ``make settle`` beside it, took 2,405 s, with spec 659 s and faults
1,292 s.
