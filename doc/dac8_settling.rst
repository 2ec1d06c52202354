dac8 settle bench
=================

The settle bench steps dac8's code and reads how long REF0 and REF1 take to come within
0.5 LSB of their final values, both outputs loaded with 0.5 pF. It runs on the C extraction
of dac8 in two forms. The full form (``make settle``) holds the decoder study's eleven steps
and each corner's slowest target, with long holds, at the five locked corners and five
crossings. The short form runs in CI on ``signoff/dac8.toml`` and judges the settling row at
the five locked corners.

On the second decoder design as built (doc/dac8_layout.rst, unit length 1.5 um) the settling
row is not met: the full form reads 274.1 ns at ss_lv (255 to 128) and 256.9 ns at ss_hv (0 to
192) against the specification's 250 ns. tt, ff_lv and ff_hv hold. The first design, at a
2 um unit, read 291.6 ns at ss_lv and held ss_hv by 2.8 ns (section "First design").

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
tt             192     REF0    23.2
ss_lv          128     REF0    52.0
ss_hv          194     REF1    25.1
ff_lv          192     REF0    21.1
ff_hv          199     REF0    15.8
ss_1v62_85c    192     REF0    27.4
tt_1v62_85c    192     REF0    24.0
ff_1v98_85c    213     REF0    15.5
ss_lv_reslow   128     REF0    49.3
ff_lv_reshigh  192     REF0    23.2
ss_1v98_m40c   192     REF0    26.8
=============  ======  ======  ============

The ron decks are the study's, with the chosen design's table and a 1.5 um unit
(``make settle-decks``, 2026-12-25). tt, ff_lv and four crossings put the target at code
192, the first code of the top group, whose p-devices are 1 um long; ss_hv, ff_hv and
ff_1v98_85c a few codes above it; the cold slow corners at mid-string, where the transmission
gates are weakest. The path resistance gives the slowest code at tt, ss_lv, ff_lv and five of the six crossings, but not
the direction of the step, and at ss_hv, ff_hv and ff_1v98_85c another code is slower, since
the load that the tap's neighbours and the tree nodes hang on the path does not follow the
resistance (section "Full form"). Each locked corner's full-form deck therefore holds the
targets of all five locked corners with the code on either side of each (``around=1``), from
0 and from 255. A crossing's deck holds its own target and its two neighbours.

Full form
---------

``make settle`` of 2026-12-25, on the layout of commit f730f1d, gives each step's settling
in ns, the slower of REF0 and REF1 (``benches/settle/full_report.csv``, which make settle
writes). Steps marked (2) run a second time later in the chain, as a target:

==============  ======  ======  ======  ======  ======
step            tt      ss_lv   ss_hv   ff_lv   ff_hv 
==============  ======  ======  ======  ======  ======
0 to 255        61.9    65.3    75.8    59.3    43.1
255 to 0        9.0     11.9    10.2    9.9     5.7
0 to 128        185.8   255.5   214.8   172.5   147.4
128 to 0        7.2     9.2     8.3     7.8     4.8
127 to 128      105.4   163.1   120.2   89.7    91.7
63 to 64        60.5    65.8    63.1    13.0    53.2
191 to 192      185.6   194.6   208.9   147.7   129.1
255 to 112      183.3   241.2   209.8   164.6   147.9
255 to 116      184.3   243.0   211.0   166.7   148.3
0 to 140        188.9   252.6   215.7   173.3   149.3
0 to 200        223.6   260.5   252.6   202.0   167.9
0 to 127        192.4   245.8   221.8   175.3   154.0
255 to 127      181.3   235.4   206.2   166.2   144.4
0 to 128 (2)    175.6   247.1   201.3   163.2   139.9
255 to 128      204.4   274.1   233.9   185.7   162.6
0 to 129        181.4   252.4   209.4   164.1   144.4
255 to 129      201.3   269.4   229.9   185.0   159.8
0 to 191        183.1   211.3   211.3   160.0   144.8
255 to 191      131.6   150.8   154.2   120.4   106.3
0 to 192        232.6   271.6   256.9   212.5   170.3
255 to 192      187.7   210.7   218.0   168.3   146.4
0 to 193        227.3   267.5   252.3   203.7   167.6
255 to 193      181.2   202.9   210.4   166.6   141.2
0 to 194        226.6   265.4   252.1   202.7   168.0
255 to 194      175.4   197.2   204.0   158.5   136.5
0 to 195        228.4   266.4   254.3   207.2   169.3
255 to 195      176.6   198.5   207.2   155.2   139.2
0 to 198        219.7   255.8   247.3   195.3   165.4
255 to 198      163.8   183.7   192.5   149.0   128.8
0 to 199        218.6   254.1   246.1   198.0   164.1
255 to 199      165.7   185.1   196.0   145.9   131.8
0 to 200 (2)    218.7   253.7   245.6   198.7   163.9
255 to 200      166.0   186.2   197.0   149.3   132.6
slowest         232.6   274.1   256.9   212.5   170.3
==============  ======  ======  ======  ======  ======

Every step was read inside its hold, so no figure is a lower bound. The row fails at ss_lv
(274.1 ns, 255 to 128) and at ss_hv (256.9 ns, 0 to 192). tt holds by 17.4 ns, ff_lv by
37.5 ns and ff_hv by 79.7 ns. The project's own target of 225 ns is missed at tt too.

Two steps set the row. The rise from 0 into the top group's first code, 0 to 192, is the
slowest at four corners. On the study's model, a run of this step with every node saved
showed the string's tap sag under REF's charge and recover through the string's own
resistance, with the top group's 1 um p-devices slowing the last part (doc/decoder_study.rst,
"What it misses"). At ss_lv the fall from 255 to 128, the first code of the upper half, is
2.5 ns slower than 0 to 192. The study ran 255 to 127 on the chosen design (217.0 ns on its
model, 235.4 ns here) but not 255 to 128, so this step was not known to be the slowest there
before the extraction was run.

Crossings
~~~~~~~~~

Each crossing ran its own deck with its own target and the codes on either side:

==============  ===========  ===========  ===========  ============  =============  ============
step            ss_1v62_85c  tt_1v62_85c  ff_1v98_85c  ss_lv_reslow  ff_lv_reshigh  ss_1v98_m40c
==============  ===========  ===========  ===========  ============  =============  ============
0 to 255        79.3         68.0         55.7         64.8          59.7           61.1
255 to 0        14.3         11.4         7.4          11.6          10.1           7.9
0 to 128        243.3        208.3        164.6        213.3         225.1          184.6
128 to 0        11.3         9.4          6.3          9.2           8.1            6.4
127 to 128      111.9        100.8        82.1         139.7         115.8          120.7
63 to 64        42.6         8.3          6.5          51.0          16.1           70.9
191 to 192      233.8        200.2        146.7        161.1         181.8          178.7
255 to 112      231.2        196.4        154.7        197.5         214.8          190.7
255 to 116      233.5        198.3        155.1        198.9         217.5          192.6
0 to 140        246.4        209.2        162.3        208.6         224.9          191.8
0 to 200        278.5        240.3        174.5        215.4         249.5          239.7
0 to 191        220.9        190.2                                   205.7          199.5
255 to 191      157.0        136.5                                   154.8          151.0
0 to 192        289.6        250.2                                   261.2          249.1
255 to 192      219.8        192.7                                   208.5          212.7
0 to 193        283.8        243.7                                   252.8          246.8
255 to 193      212.1        186.5                                   204.2          203.3
0 to 212                                  164.4
255 to 212                                93.5
0 to 213                                  154.2
255 to 213                                97.5
0 to 214                                  151.2
255 to 214                                95.0
0 to 127                                               199.4
255 to 127                                             191.1
0 to 128 (2)                                           207.2
255 to 128                                             227.7
0 to 129                                               211.1
255 to 129                                             223.4
slowest         289.6        250.2        174.5        227.7         261.2          249.1
==============  ===========  ===========  ===========  ============  =============  ============

The crossings are held to 250 ns, the specification's figure. ss_1v62_85c misses it by 39.6 ns, ff_lv_reshigh
by 11.2 ns and tt_1v62_85c by 0.2 ns, each on 0 to 192; ss_1v98_m40c holds by 0.9 ns. All
three misses run the string hot and at low supply, where the top group's p-devices are
weakest. The specification's row is judged at the locked corners, so the crossings are
printed here and are not in CI's short form.

Against the study's model
~~~~~~~~~~~~~~~~~~~~~~~~~

The decoder study chose this design on its layout model, whose wiring came from the first
design's extraction (doc/decoder_study.rst, "Second decoder design"). Its slowest step was 0 to
192 at every corner. The same step on the extraction:

==============  ==============  ==============  ==========  ===================
corner          model, ns       extraction, ns  difference  extraction's slowest
==============  ==============  ==============  ==========  ===================
tt              231.9           232.6           +0.3 %      0 to 192
ss_lv           272.3           271.6           -0.3 %      255 to 128, 274.1
ss_hv           253.7           256.9           +1.3 %      0 to 192
ff_lv           203.1           212.5           +4.6 %      0 to 192
ff_hv           168.2           170.3           +1.2 %      0 to 192
ss_1v62_85c     286.3           289.6           +1.2 %      0 to 192
tt_1v62_85c     245.8           250.2           +1.8 %      0 to 192
ff_lv_reshigh   250.3           261.2           +4.4 %      0 to 192
ss_1v98_m40c    243.4           249.1           +2.3 %      0 to 192
ss_lv_reslow    225.9           not run         (+0.8 %)    255 to 128, 227.7
ff_1v98_85c     176.2           not run         (-1.0 %)    0 to 200, 174.5
==============  ==============  ==============  ==========  ===================

The decks of ss_lv_reslow and ff_1v98_85c hold their own targets (128 and 213) and not 192;
their bracketed differences are of the extraction's slowest step against the model's 0 to
192. Every difference is under 5 %, although
the second design's layout hangs about a quarter more capacitance on the row lines and taps
than the first design's wiring that the model used (doc/dac8_layout.rst, "Floorplan"), so
the step does not follow that capacitance.

The ladder model error at ff_lv differs by more than 10 %: 0.0747 LSB on the extraction
against the model's 0.0549 LSB, both at code 255 (doc/dac8_dc.rst, "Results"). Part of it is the
finger width, by which the kit picks its model bin: the layout draws the trees in five fingers
and the lower half's last level in ten, the model every device in four, and the model with
five fingers for every device reads 0.0622 LSB. The rest, 0.0125 LSB, is not accounted for.

Short form
----------

``benches/dac8_settle.sp`` holds the steps through the most tree branches (127 to 128, 63 to
64, 191 to 192, 0 to 255 and 255 to 0) and each locked corner's slowest step in the
committed report (0 to 192 and 255 to 128), 17 codes of 300 ns, 5.1 us in all. ``make
settle-short`` writes it from the report, and a test fails when it lacks a locked corner's
slowest step of the committed report. Each step is held 300 ns, so a step over 300 ns reads as
a lower bound of 300 ns, which fails the row all the same.

In the clean-clone CI run of commit 5b87b4d (2026-12-25) it read 237.7 ns at tt, 281.2 ns at
ss_lv, 262.7 ns at ss_hv, 211.1 ns at ff_lv and 173.4 ns at ff_hv, against the full form's
232.6, 274.1, 256.9, 212.5 and 170.3 ns, so the row fails at ss_lv and ss_hv on both forms.

On the first design the short form read 0.6 to 2.6 ns slower than the full form at every
locked corner (clean-clone CI run of commit ebb9324: 293.0 ns at ss_lv on 0 to 127 against
291.6 ns, 249.8 ns at ss_hv on 0 to 152 against 247.2 ns), since in its chain the slowest
steps follow the branch steps.

Checks against a second simulation
----------------------------------

- The step 0 to 192 reads within 5 % of the decoder study's layout model at every corner
  run (section "Against the study's model").
- The hand sum of the path resistances above is checked on a table of round values in the
  tests. On the second design it names the slowest code at tt, ss_lv and ff_lv.
- The string current at ff_hv from the kit's unit resistance (133.61 ohm at l = 1.5 um, from
  the ron deck of ``make settle-decks``) is 1.4 V / (256 x 133.61 ohm) = 40.93 uA, against
  40.93 uA of the dc bench's full run (doc/dac8_dc.rst). The first design's 2 um unit gave
  157.10 ohm and 34.81 uA by hand, against 34.8 uA.

rc and c extraction
-------------------

Each locked corner's slowest step of the full form has a deck of its own, with its park and
start as in the full form's chain (``benches/settle/rc_CORNER.sp``), for one run on the rc
extraction (bench ``settle_rc_CORNER`` of ``signoff/dac8_rc.toml``) and one on the C
extraction (``settle_c_CORNER`` of ``signoff/dac8_settle.toml``). Those of ss_lv and ss_hv
ran on 2026-12-25:

======  ==========  ============  =======  =======  ==========  ==============
corner  step        full form, c  c, ns    rc, ns   rc - c, ns  rc analysis, s
======  ==========  ============  =======  =======  ==========  ==============
tt      0 to 192    232.6         not run  not run
ss_lv   255 to 128  274.1         265.9    266.3    +0.4        1,554
ss_hv   0 to 192    256.9         276.3    286.0    +9.7        1,476
ff_lv   0 to 192    212.5         not run  not run
ff_hv   0 to 192    170.3         not run  not run
======  ==========  ============  =======  =======  ==========  ==============

The wire resistance adds 0.4 ns at ss_lv and 9.7 ns at ss_hv, 0.2 % and 3.5 %. The rc runs
of tt, ff_lv and ff_hv were not made: each takes about 1,500 s of analysis beside other runs,
and the machine was needed for the CI pass.

Each deck runs its step alone, after the park and the start code only, and reads differently
from the same step inside the full form's chain: 8.2 ns faster at ss_lv, and 19.4 ns slower
at ss_hv, where the park at 63 follows a hold at 191 in the chain, and the deck starts at 63
from its operating point. The code history before the park therefore moves the slowest step
by up to 19 ns at ss_hv, more than the full form's neighbours of each target do, and the
full form's figure is not the worst that some history can give. On the rc extraction, alone,
ss_hv reads 286.0 ns. The settling row is open at ss_hv whatever the history, so this
changes no verdict today, but a design that meets the row needs its margin set against this
spread as well as the rc difference.

On the first design the wire resistance added 10.7 ns, 3.6 %, to the slowest step at ss_lv
(0 to 127: 306.1 ns on rc against 295.5 ns on c), and the rc run cost 1,450 s of analysis for
1.1 us against 81 s on the C extraction.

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
0      first design, l = 2 um               291.6 (0 to 127)       34.8                 0.208 LSB
1      first design, l = 1.4 um, gap 1.37   253.5 (0 to 127)       42.42 (kit, hand)    not run
2      second design, l = 1.5 um, gap 1.38  274.1 (255 to 128)     40.93                not run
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

Try 2 is the second decoder design, which the decoder study chose with a 1.5 um unit, as
built (sections "Full form" and "Short form"). Its row pitch carries met4 between the row
lines (7.04 um), which mends try 1's met4 spacing errors, and it is DRC and LVS clean. It
reads 17.5 ns faster than try 0 at ss_lv, but its slowest step moved to 255 to 128 and ss_hv
now fails too. The study's model read every corner within 5 %, so the next attempt can again
be chosen on the model; the wiring levers that the layout note names (slots of their own
width for group 3 and in the tree column) are the ones left untried.

Cost
----

The second design's full form, 33 steps and 34.8 us at each locked corner, took 66,046 to
70,433 Newton iterations and 2,637 to 3,055 s of analysis, five to seven runs at once on
2026-12-25; a crossing's 17 steps and 17.5 us took 33,155 to 34,689 iterations and 1,260 to
1,399 s. That is 72 to 88 s a microsecond of chain, as on the first design.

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

First design
------------

``make settle`` of 2026-12-23 on the first design (layout of commit 4309677, 2 um unit,
transmission gates in every group), with each locked corner's slowest target by path
resistance on its ron decks then:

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

It failed the row at ss_lv (291.6 ns, 0 to 127) and held ss_hv by 2.8 ns. At the crossings,
ss_1v62_85c read 272.6 ns (255 to 138) and ff_lv_reshigh 259.6 ns (0 to 151) on their own
decks, and 280.4 and 271.6 ns on the step 0 to 127 of ``make crossings``.
