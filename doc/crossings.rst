dac8 crossings
==============

The locked corners pair the slow process with cold and the fast process with hot at low
supply, where the switch dead band and the p-switch leakage are worst, and keep the usual
pairing at high supply. The crossings are the pairings that no locked corner takes. They run
outside CI, from ``signoff/crossings.toml``:

=============  =======  ======  ======  ==========
crossing       process  VDD, V  T, C    res, cap
=============  =======  ======  ======  ==========
ss_1v62_85c    ss       1.62    85      high
tt_1v62_85c    tt       1.62    85      typical
ff_1v98_85c    ff       1.98    85      low
ss_lv_reslow   ss       1.62    -40     low
ff_lv_reshigh  ff       1.62    85      high
ss_1v98_m40c   ss       1.98    -40     high
=============  =======  ======  ======  ==========

ss_1v98_m40c joined with the second decoder design (design review D1): a low-Vt p-device
passing the top of the string is weakest there. The decoder study reads it
(doc/decoder_study.rst, "Second decoder design"); ``make crossings`` and the figures below
do not include it yet, since the first design's extraction is not run there, and
``measure.crossings`` still judges the other five.

Benches
-------

``make crossings`` runs three benches of ``signoff/dac8_crossings.toml`` on the C extraction
of dac8 at each crossing, one ``signoff sim`` run a bench and corner:

- **dc**: the dc bench of doc/dac8_dc.rst, all 256 codes with the ladder model's check.
- **step**: the step from 0 to 127 after a park at 128, held 500 ns. On the full form of the
  settle bench this is the slowest step at ss_lv (doc/dac8_settling.rst). The deck
  ``benches/crossings/step_0_127.sp`` is written by ``gen_settle.tcl steps`` and read by the
  settle bench's own post.
- **powerup**: ``benches/crossings/powerup.sp``. VREFL and VREFH rise to 0.2 V and 1.6 V over
  the first microsecond with D0..D7 tied to VDD (code 255). The supply is off until 5 us,
  modelled as 10 kohm to ground, and then ramps to the corner's VDD by 6 us through the same
  10 kohm. The bench prints VREFH's current and VDD while the supply is off (3 to 4.8 us),
  the peak of that current, and VREFH's current once VDD is up (7 to 8 us).

``measure/crossings.py`` then writes ``benches/crossings/report.csv``: every figure of the
fifteen runs against its row's limit, where the step is held to the settling row, and the
worst crossing of each figure. It fails on a missing run, a missing figure or a value that
is not a number.

The runs below were made on 2026-12-24 with the command lines of ``make crossings``, started
one by one while the target was written, beside the runs of doc/dac8_mc.rst. The dc run at
ff_lv_reshigh was made twice: the kernel's out-of-memory killer ended the first when too
many runs shared the machine. The report comes from ``python3 -m measure.crossings
build/crossings signoff/dac8.limits.toml``, the last step of the target.

Results
-------

========  =========  =========  ==========  ============  =========  ==========
crossing  INL, LSB   DNL, LSB   monotonic   model error,  string,    step 0 to
                                            LSB           uA         127, ns
========  =========  =========  ==========  ============  =========  ==========
ss_1v62   0.0050     0.0029     1           0.0073        25.39      **280.4**
tt_1v62   0.0387     0.0207     1           0.0207        28.75      238.9
ff_1v98   0.0038     0.0001     1           0.0040        33.38      189.1
ss_lv_rl  0.0037     0.0002     1           0.0039        34.95      243.9
ff_lv_rh  0.2552     0.1380     1           **0.1457**    25.33      **271.6**
limit     0.5        0.25       1           0.1           50         250
========  =========  =========  ==========  ============  =========  ==========

INL, DNL, monotonic and the string current hold at every crossing. ff_lv_reshigh misses
the model agreement row: its readings stand 0.146 LSB from the ladder model at code 248, and
its INL (0.255 LSB) and DNL (0.138 LSB) are the largest of any corner run so far. It is ff_lv with the
resistors high. The off p-switches near VREFH leak as at ff_lv, which reads 0.124 LSB from
the model (doc/dac8_dc.rst, "Results"), and the higher string resistance turns the same
leakage into a larger voltage error. tt at 1.62 V and 85 C, also hot at low supply, reads
0.021 LSB from the model. The other three crossings read under 0.008 LSB. The stretch row dnl_fine
(0.1 LSB) is missed at ff_lv_reshigh too, as at ff_lv.

The step misses the settling row at two crossings, both with the resistors high and the
supply low: 280.4 ns at ss_1v62_85c and 271.6 ns at ff_lv_reshigh. ss_lv reads 291.6 ns for
the same step on the full form, and ss_lv_reslow, with slow devices but the resistors low,
reads 243.9 ns, so the resistor corner alone moves this step by 48 ns. The
three misses stand in ``signoff/pending`` under unbuilt/dac8:crossings with their figures.
They were not mended here: the levers left for the settling row (doc/dac8_settling.rst,
"Unit length") serve the two steps too, and the model agreement miss is the leakage of
ff_lv, which is open in ``signoff/pending`` as dac8:spec:model_agreement.

On the full form of the settle bench, which holds each crossing's own slowest target by path
resistance, ss_1v62_85c read 272.6 ns (255 to 138) and ff_lv_reshigh 259.6 ns (0 to 151).
The step 0 to 127 is slower at both by 8 and 12 ns, so the path-resistance target is not the
slowest step at the crossings either.

Power-up
--------

=============  ================  ============  ===============  ==============
crossing       VREFH, supply     VREFH peak,   VDD pulled up    VREFH, VDD up,
               off, uA           uA            to, V            uA
=============  ================  ============  ===============  ==============
ss_1v62_85c    132.0             160.0         0.886            25.3
tt_1v62_85c    144.1             163.9         0.887            28.7
ff_1v98_85c    159.4             177.8         0.886            33.4
ss_lv_reslow   134.5             138.5         0.641            34.9
ff_lv_reshigh  150.2             168.4         0.883            25.3
=============  ================  ============  ===============  ==============

With VREFH up and the supply off, the p+ of the switches on the high taps forward-biases into
their n-wells. VDD rises to 0.88 V at 85 C and 0.64 V at -40 C, and VREFH supplies 132 to
159 uA, four to six times the string's own current. Once VDD is up, VREFH's current falls
to the string current of the corner. dac8 therefore needs VDD on first and off last, with
neither reference above VDD + 0.3 V. The dac8 datasheet, not written yet, must state this
rule.

The extracted figures agree with the decoder study's schematic model at ff_1v98_85c, which
read 0.90 V and 158 uA (doc/decoder_study.rst, "Power-up"), against 0.886 V and 159.4 uA here.

Cost
----

Analysis time of each run, from its log, with six to eight runs sharing the eight cores:

=============  ==============  ==========  ===========
crossing       dc, s (iter.)   step, s     power-up, s
=============  ==============  ==========  ===========
ss_1v62_85c    807 (30,863)    71          79
tt_1v62_85c    1,666 (64,654)  70          73
ff_1v98_85c    383 (13,714)    63          75
ss_lv_reslow   1,035 (40,271)  70          83
ff_lv_reshigh  2,157 (83,453)  85          75
=============  ==============  ==========  ===========

Alone on the machine, the step at ss_1v62_85c took 68.7 s of analysis and 108 s of wall
time for the whole ``signoff sim``, at 3.49 GB, and read the same 280.42 ns (2026-12-24).
Reading and expanding the netlist adds about 25 s to each run, and ``signoff sim`` extracts
dac8 once a run, about a minute. At four runs at once a whole ``make crossings`` should take about 45 minutes
of wall time, set by the dc run at ff_lv_reshigh; the target was not run whole.
