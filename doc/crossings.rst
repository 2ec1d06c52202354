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
(doc/decoder_study.rst, "Second decoder design"), and ``make crossings`` and ``make settle``
run it with the other five.

Benches
-------

``make crossings`` runs three benches of ``signoff/dac8_crossings.toml`` on the C extraction
of dac8 at each crossing, one ``signoff sim`` run a bench and corner:

- **dc**: the dc bench of doc/dac8_dc.rst, all 256 codes with the ladder model's check.
- **step**: the step from 255 to 128 after a park at 127, held 500 ns. On the full form of
  the settle bench this is the slowest step at ss_lv (doc/dac8_settling.rst). The deck
  ``benches/crossings/step_255_128.sp`` is written by ``gen_settle.tcl steps`` and read by
  the settle bench's own post. The first design's deck held 0 to 127, its slowest step
  there.
- **powerup**: ``benches/crossings/powerup.sp``. VREFL and VREFH rise to 0.2 V and 1.6 V over
  the first microsecond with D0..D7 tied to VDD (code 255). The supply is off until 5 us,
  modelled as 10 kohm to ground, and then ramps to the corner's VDD by 6 us through the same
  10 kohm. The bench prints VREFH's current and VDD while the supply is off (3 to 4.8 us),
  the peak of that current, and VREFH's current once VDD is up (7 to 8 us).

``measure/crossings.py`` then writes ``benches/crossings/report.csv``: every figure of the
eighteen runs against its row's limit, where the step is held to the settling row, and the
worst crossing of each figure. It fails on a missing run, a missing figure or a value that
is not a number.

The runs below were made on 2026-12-25 on the second decoder design (layout of commit
f730f1d) with the command lines of ``make crossings``, in two invocations that named their
runs with ``CROSSINGS_RUN``, beside the full settle runs and the rc runs of
doc/dac8_settling.rst.

Results
-------

=============  ========  ========  =========  ============  =======  ===========
crossing       INL, LSB  DNL, LSB  monotonic  model error,  string,  step 255 to
                                              LSB           uA       128, ns
=============  ========  ========  =========  ============  =======  ===========
ss_1v62_85c    0.0041    0.0006    1          0.0062        30.02    247.0
tt_1v62_85c    0.0096    0.0022    1          0.0139        33.97    212.2
ff_1v98_85c    0.0036    0.0001    1          0.0040        39.39    162.3
ss_lv_reslow   0.0034    0.0005    1          0.0038        41.09    221.3
ff_lv_reshigh  0.0720    0.0197    1          0.0747        29.94    234.9
ss_1v98_m40c   0.0038    0.0005    1          0.0043        31.21    206.3
limit          0.5       0.25      1          0.1           50       250
=============  ========  ========  =========  ============  =======  ===========

INL, DNL, monotonic, the model agreement and the string current hold at every crossing. The
largest model error is 0.0747 LSB at ff_lv_reshigh, code 255, as at ff_lv (0.0747 LSB,
doc/dac8_dc.rst); the first design read 0.146 LSB there against 0.124 LSB at ff_lv. The largest string current is 41.09 uA at ss_lv_reslow,
where the resistors are low. ``benches/crossings/report.csv`` holds every figure of the
eighteen runs; the dc run at ff_lv_reshigh, the last, ended after commit 5b87b4d, whose note
listed it as unfinished.

The step 255 to 128 holds 250 ns at every crossing, the slowest 247.0 ns at ss_1v62_85c. It
is not the slowest step at the crossings: on the settle bench's full form, 0 to 192 reads
289.6 ns at ss_1v62_85c, 261.2 ns at ff_lv_reshigh and 250.2 ns at tt_1v62_85c
(doc/dac8_settling.rst, "Crossings"), and those misses stand in ``signoff/pending`` under
unbuilt/dac8:crossings.

Power-up
--------

=============  =============  ===========  =============  ==============
crossing       VREFH, supply  VREFH peak,  VDD pulled up  VREFH, VDD up,
               off, uA        uA           to, V          uA
=============  =============  ===========  =============  ==============
ss_1v62_85c    133.1          194.3        0.862          30.0
tt_1v62_85c    144.5          181.8        0.864          33.9
ff_1v98_85c    158.8          184.0        0.864          39.4
ss_lv_reslow   126.9          131.6        0.626          41.1
ff_lv_reshigh  147.1          174.7        0.860          29.9
ss_1v98_m40c   114.3          118.6        0.622          31.2
=============  =============  ===========  =============  ==============

With VREFH up and the supply off, the p+ of the switches on the high taps forward-biases into
their n-wells. VDD rises to 0.86 V at 85 C and 0.62 to 0.63 V at -40 C, and VREFH supplies
114 to 159 uA, three to five times the string's own current. The decoder study's model of
the same design read 157.4 uA and 0.88 V at ff_1v98_85c (doc/decoder_study.rst, "Power-up"),
against 158.8 uA and 0.864 V here.
Once VDD is up, VREFH's current falls to the string current of the corner. dac8 therefore
needs VDD on first and off last, with neither reference above VDD + 0.3 V. The dac8
datasheet, not written yet, must state this rule.

Cost
----

Analysis time of each run of 2026-12-25, from its log, with six to eight runs sharing the
eight cores:

=============  ===============  =======  ===========
crossing       dc, s (iter.)    step, s  power-up, s
=============  ===============  =======  ===========
ss_1v62_85c    1,018 (35,057)   76       89
tt_1v62_85c    2,029 (69,494)   92       93
ff_1v98_85c    402 (13,685)     76       89
ss_lv_reslow   1,222 (40,032)   79       86
ff_lv_reshigh  5,314 (188,514)  89       83
ss_1v98_m40c   1,368 (45,389)   84       90
=============  ===============  =======  ===========

On the first design the dc runs took 383 to 2,157 s, the steps 63 to 85 s and the power-up
runs 73 to 83 s. Reading and expanding the netlist adds about 25 s to each run, and
``signoff sim`` extracts dac8 once a run, about a minute.

First design
------------

``make crossings`` of 2026-12-24 on the first design (2 um unit, transmission gates in every
group), with the step 0 to 127:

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

It missed model agreement at ff_lv_reshigh (0.146 LSB, leakage near VREFH turned into a
larger error by the high string resistance) and the settling row on the step at
ss_1v62_85c and ff_lv_reshigh. Its power-up runs:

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
