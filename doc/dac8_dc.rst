dac8 dc bench and ladder model
==============================

The dc bench reads REF0 and REF1 of dac8 and gives the static rows of the specification:
INL, DNL, monotonic, string current and the ladder model's agreement. It runs on the C
extraction of dac8 in two forms. The full form sweeps all 256 codes and runs outside CI
(``make dc``, ``make mc``); its committed report names the codes that set each corner's
figures. The short form, which CI runs at the five corners and for the 40 mismatch samples,
sweeps 38 codes and the 257 tap nets at each, and bounds every reading that it does not sweep.

Bench
-----

The full form, ``benches/dac8_dc.sp``, is one ``.dc`` sweep of a code source from 0 to 255. Eight behavioural
sources turn the code into D0..D7 at VDD level (bit i is floor(c / 2^i) - 2 floor(c / 2^(i+1)),
with half a code of offset), so that the kit's subcircuits are expanded once a run. VREFH is
1.6 V, VREFL 0.2 V, and each output carries its 0.5 pF, which a dc sweep does not see.

The solver options are in the [spice] options of ``signoff/dac8.toml``: ``rshunt=1e12 klu
noopiter gminfactor=100``. ngspice's Newton iteration from the previous code's solution fails
at every code of the extracted dac8, so every code is solved by dynamic gmin stepping from
the initial junction voltages. ``noopiter`` skips the plain Newton attempt that would start
that search, and ``gminfactor=100`` takes the stepping down in factors of 100 instead of 10.
The deck prints ngspice's iteration count and analysis time after the sweep.

The deck prints ``string_ua``, the largest current drawn from VREFH over the 256 codes.
``measure/dac8_dc.py`` reads ``dc.raw`` and prints:

==================  ==============================================================
inl_lsb             terminal-based INL of every REF0 and REF1 reading
dnl_lsb             DNL of the lower output between codes, the upper output between
                    codes, and upper minus lower within each code
monotonic           1 when every one of those steps rises
model_error_lsb     worst difference between a reading and the ladder model, with the
                    code and output on a comment line
==================  ==============================================================

The readings are judged as ``measure/dac.py`` defines them: the terminal line runs through
REF0 at code 0 (T0) and REF0 at code 255 (T256), and each tap is judged every time it is read.

Short form
----------

``benches/dac8_dc_short.sp`` sweeps a fixed list of codes in one ``.dc`` sweep: an index
source runs from 0 to 37, and a ``pwl()`` B source turns index n into the n-th code of the
list. The list is code 8r of every row r (each row's row lines, its A0, A2 and first O chains
and every tree branch, which is also where an opened select line of any row shows), codes 63,
64, 127, 128, 191, 192 and 255 (both sides of every group boundary), and every code that the
full-form report ``benches/dc/full_report.csv`` names at some corner: the worst INL reading,
both codes of the worst DNL step, the worst model error and the largest string current.
Today that is 38 codes (41 on the first design). ``make dc-short`` writes the deck and its code list
``benches/dac8_dc_short.codes`` from the report with ``benches/dc/gen_short.tcl``.

The deck saves REF0, REF1, the VREFH current and the 257 tap nets at every swept code.
The tap nets are labelled on the string's met3 straps in dac8's top cell, so that a probe
reaches them by name in a layout that fails LVS too (open_select_inl). The labels are not
ports, and the extracted netlist of the clean dac8 is the same file with and without them.

``measure/dac8_dc_short.py`` judges all 512 readings of the full form:

- A reading at a swept code is the simulated one.
- Any other reading is bounded by its tap net, lowest and highest over the swept codes of its
  row, moved by the lowest and highest decoder error of the sweep. The decoder error is REF
  minus the tap net that it reads, at each swept code and output.
- INL takes each reading at its worst end, against the terminal line through T0 at code 0 and
  T256 at code 255, both swept.
- DNL and monotonic take the three step sets of the full form. A step between two unswept
  readings of one row is taken within the tap nets of each swept code of that row and widened
  by the decoder error's range either way. Any other step takes each end's whole range.
- model_error_lsb takes each reading at its worst end against the ladder model.

The tap nets move together with the selected row: at ff_lv the whole string sits up to
0.08 LSB higher at code 255 than at code 0, because the leakage into it depends on the
selected row. A range over every swept code would count that drift at both ends of each step
and read DNL 0.263 LSB at ff_lv, against 0.125 on the full form. Taking a row's own swept
codes keeps the drift between rows, which the full form sees at each row boundary, and leaves
out what the rows do not share. The rule assumes that the tap nets at an unswept code lie
within those of its row's swept codes, and, for a step between two unswept readings, that they
match the tap nets of one of those codes. Two kinds of string break it, and test cases keep
both as listed misses: a string that moves between codes 8 and 9 of one row, and a bump on
three taps that appears between two unswept codes of a row whose swept codes see it only in
part.

The short form can therefore read below the full form where that assumption or the error range
fails. Two guards stand against a stale or short list:

- ``make check-dc-report`` extracts dac8 and fails when the report's netlist digest differs from
  the netlist just extracted, or when the code list lacks a code of the report. CI runs it
  before the sign-off.
- ``make check-dc-bound`` fails when the short form of a CI sign-off reads any figure better than
  the full form's report at that corner. CI runs it after the sign-off.

Full-form report
----------------

``make dc`` runs the full form at the five corners and writes ``benches/dc/full_report.csv``
with ``python3 -m measure.dac8_dc --report``. Each corner's line gives inl_lsb, dnl_lsb,
monotonic, model_error_lsb and string_ua with the codes that set them, and the SHA-256 of the
extracted netlist that the runs simulated.

Results
-------

The full form below is ``make dc`` of 2026-12-25 on the second decoder design (layout of
commit f730f1d), five runs at once beside the settle runs. The ladder model's reader refused
the one-device switches of group 0 in that run, so the posts of tt, ss_lv, ss_hv and ff_hv
were rerun on the same raw files and netlists after it was mended (commit 1a1b85f), and the
report was written from them with ``python3 -m measure.dac8_dc --report``:

======  ========  ====  ========  =========  ==========  ============  ==============
corner  INL, LSB  code  DNL, LSB  monotonic  string, uA  model error   iterations,
                                                         LSB (code)    analysis s
======  ========  ====  ========  =========  ==========  ============  ==============
tt      0.0036    192   0.00042   1          34.68       0.0040 (192)  13,778, 476
ss_lv   0.0044    136   0.00048   1          31.21       0.0047 (152)  41,782, 1,416
ss_hv   0.0046    192   0.00055   1          30.02       0.0053 (192)  13,502, 463
ff_lv   0.0711    219   0.0156    1          39.43       0.0747 (255)  187,998, 5,672
ff_hv   0.0027    192   0.00021   1          40.93       0.0030 (192)  110,161, 3,719
======  ========  ====  ========  =========  ==========  ============  ==============

Every binding row holds at every corner on the full form, model_agreement at ff_lv among
them: 0.075 LSB against the specification's 0.1. It misses the decoder study's own target of
0.05 LSB at ff_lv. The stretch row dnl_fine reads 0.016 LSB there. The worst model error at
ff_lv is at code 255, where the off p-devices of the last level leak from REF toward the
lower half's cluster, as the study predicts (doc/decoder_study.rst, "What the devices
do"). The string draws 40.93 uA at ff_hv, under the study's 42.5 uA target and the
specification's 50 uA.

The study's layout model read -0.0549 LSB at ff_lv, code 255, with every device in four
fingers. The layout draws the trees' switches in five fingers and the lower half's last
level in ten, and the kit picks its model bin by the finger's width. With five fingers for
every device, the same model reads -0.0622 LSB (``run_design.sh`` with ``fingers=5``, dc at
codes 248, 254 and 255, 2026-12-25), so the narrower fingers account for part of the
difference to 0.0747 LSB. Ten fingers for every device cannot be modelled, since the
array's 4 um n-device would fall under the kit's 0.42 um finger.

ff_lv costs 13.6 times tt's iterations, against 5.7 times on the first design, and it ran
for 1 h 35 min beside five other runs. The short form in CI reads 38 codes of the same sweep.
In the clean-clone CI run of commit 5b87b4d it read, at tt, ss_lv, ss_hv, ff_lv and ff_hv:
INL 0.0040, 0.0047, 0.0052, 0.087 and 0.0031 LSB; DNL 0.0009, 0.0009, 0.0012, 0.084 and
0.0006 LSB; model error 0.0043, 0.0051, 0.0057, 0.079 and 0.0033 LSB; the string current as
the full form. Every figure reads no better than the full form's, and model_agreement holds
at ff_lv with 0.021 LSB to spare.

First design
~~~~~~~~~~~~

The first design, ``make dc`` of 2026-12-24 on the layout of commit 1df93fb, and the short
form ``signoff sim signoff/dac8.toml dc --corner C`` on the same netlist:

======  ==========  ==========  ==========  ==========  =========  ==========  ===========  ===========
corner  INL full    INL short   DNL full    DNL short   monotonic  string, uA  model error  model error
        LSB         LSB         LSB         LSB         both                   full, LSB    short, LSB
======  ==========  ==========  ==========  ==========  =========  ==========  ===========  ===========
tt      0.0041      0.0042      0.00014     0.00058     1          29.40       0.0042       0.0044
ss_lv   0.0049      0.0052      0.00016     0.00071     1          26.49       0.0051       0.0053
ss_hv   0.0048      0.0051      0.00024     0.00077     1          25.38       0.0051       0.0054
ff_lv   0.233       0.249       0.125       0.206       1          33.42       0.124        0.139
ff_hv   0.0031      0.0032      0.00009     0.00044     1          34.81       0.0032       0.0034
======  ==========  ==========  ==========  ==========  =========  ==========  ===========  ===========

It missed model_agreement at ff_lv (0.124 LSB on the full form, 0.139 on the short form),
with the readings pulled toward each row's middle by leakage through the off switches near
VREFH. ``make mc SEEDS=40 SEED=1`` on 2026-12-23 ran 40 mismatch samples at tt on its full
form: worst INL 0.208 LSB, worst DNL 0.038 LSB, every sample monotonic.

Second reading
~~~~~~~~~~~~~~

The tap nets and the decoder error are measured by the project and not by signoff, so both were
compared once with the full form's REF readings on the same netlist of the first design, with ``python3 -m
measure.dc_compare benches/dac8_dc_short.codes SHORT/dc.raw FULL/dc.raw`` on the runs above:

======  ==============  ==============================  ==============================
corner  swept readings  unswept readings outside their  full-form steps outside their
        differ by, LSB  short-form range, worst, LSB    short-form range, worst, LSB
======  ==============  ==============================  ==============================
tt      1.5e-9          47 of 430, 3.6e-5               11 of 767, 3.6e-5
ss_lv   2.7e-9          35 of 430, 9.1e-5               8 of 767, 9.1e-5
ss_hv   1.8e-9          52 of 430, 4.5e-5               10 of 767, 4.5e-5
ff_lv   1.9e-9          0 of 430                        0 of 767
ff_hv   0.9e-9          71 of 430, 3.6e-5               16 of 767, 3.6e-5
======  ==============  ==============================  ==============================

- The readings at the swept codes repeat between the two runs to 3e-9 LSB, so the short
  form's decoder error is the full form's at those codes.
- At ff_lv, where the figures are large, every reading and step of the full form lies within
  the short form's range.
- At the other four corners the decoder error at some unswept codes lies up to 9e-5 LSB
  outside the swept codes' range, which there spans only 3e-4 to 6e-4 LSB. The short form's
  figures still read above the full form's at every corner, by far more than that.

Ladder model
------------

``measure/ladder.py`` reads the string from the extracted netlist: every wiring resistor on
the tap nets and on VREFH and VREFL, and every unit that is not a dummy. Each unit takes the
kit's nominal resistance at the run's own corner, from one ngspice operating point of a single
unit under the corner header of the run's deck with mismatch switched off, at the 5.47 mV a
unit sees. The model drops dangling wiring and merges series chains (the 3,900 ladder nodes of
the rc netlist come down to 227), solves the rest with numpy, and gives each reading the mean
voltage where the nfet and pfet of that row's first switch touch the tap.

Checks of the model, each run once:

- The unit resistance against the kit's equations by hand: 186.0416 ohm at tt and 27 C,
  129.3995 ohm at l = 1 um, and 206.4853 ohm with ss devices, res high and -40 C. ngspice and
  the hand figures agree to better than 1e-12 in each.
- The solved ladder of the extracted dac8 against ngspice on the ladder alone (its wiring and
  408 kit resistors, with the same unit resistance in both): 29.6222 uA against 29.6221 uA
  from VREFH, and tap voltages within 1e-9 V.
- A hand-solved four-unit ladder with a dead-end branch and a series wire, in the tests.

The model's own figures on dac8's rc netlist, with the units of each corner. They come from
``python3 -m measure.ladder NETLIST RUN_DECK`` on 2026-12-23, where RUN_DECK is the deck that
``signoff sim`` wrote for that corner and NETLIST the rc extraction, before dac8 moved to the
C extraction. ``make ladder`` now prints the same figures as inl_rc_lsb and dnl_rc_lsb:

======  ==========  ==========  ==========  ==============
corner  unit, ohm   INL, LSB    DNL, LSB    string, uA
======  ==========  ==========  ==========  ==============
tt      186.04      0.019       0.024       28.8
ss_lv   206.49      0.017       0.021       26.0
ss_hv   215.46      0.017       0.020       25.0
ff_lv   163.85      0.022       0.027       32.7
ff_hv   157.10      0.023       0.028       34.0
======  ==========  ==========  ==========  ==============

Every step rises at every corner. These figures leave out what only the simulation holds:
switch leakage into the taps and mismatch. The largest spread between the pieces of one tap
net is 0.038 LSB (T96). T128 is read through row 15 at code 127 and through row 16 at code
128, and the two switch points differ by 0.004 LSB.

The post script reads the extracted netlist as one flat subcircuit, so it refuses the
hierarchical netlist of a ``signoff sim --schematic`` run.

The rc and the c extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~

dac8 signs off on Magic's c extraction, which has the devices and the wiring capacitance but
no wire resistance. The wire resistance that matters at dc is the string's own, so the ladder
model reads the string from both extractions.

``make ladder`` runs the model on both extractions at the five corners.
``signoff extract signoff/dac8.toml dac8`` writes the c netlist, and ``signoff sim
signoff/dac8_rc.toml ladder --samples 0`` extracts the rc netlist and runs the command bench
``ladder`` once a corner. ``signoff/dac8_rc.toml`` is dac8 on the rc extraction with that
bench alone; it passes ``signoff validate`` and is never run whole. At each corner
``measure/ladder_extractions.py`` measures the unit once under the corner header that signoff
gives the bench, solves both netlists with that same unit resistance, and prints:

======================  ==================================================================
inl_rc_lsb, inl_c_lsb   the model's INL on the rc and on the c netlist
dnl_rc_lsb, dnl_c_lsb   the model's DNL on each
inl_difference_lsb      \|inl_rc_lsb - inl_c_lsb\|
dnl_difference_lsb      \|dnl_rc_lsb - dnl_c_lsb\|
======================  ==================================================================

It exits non-zero, and ``signoff sim`` and ``make ladder`` with it, when either difference is
0.05 LSB or more, when a netlist is missing or cannot be read, when the rc netlist's string
has no wiring resistance, or when the c netlist's string has any.

The c netlist holds no wiring resistor, and the model reads it as it is: 257 ladder nodes, the
tap nets alone, joined by the 256 units in one series chain. Its INL and DNL are zero to
rounding, under 1e-12 LSB, so each difference is the share of the string's wiring resistance.
The rc netlist of this run gives 3,900 ladder nodes, 227 of them solved together.

From ``make ladder`` on 2026-12-23: 3 min 31 s of wall time for the two extractions and the
five corners, beside other ngspice runs on the machine:

======  ==========  ==========  ==========  ==========  ==========  =============
corner  unit, ohm   INL rc,     DNL rc,     INL and     INL         DNL
                    LSB         LSB         DNL c, LSB  difference  difference
======  ==========  ==========  ==========  ==========  ==========  =============
tt      186.04      0.0192      0.0235      < 1e-12     0.0192      0.0235
ss_lv   206.49      0.0174      0.0212      < 1e-12     0.0174      0.0212
ss_hv   215.46      0.0166      0.0203      < 1e-12     0.0166      0.0203
ff_lv   163.85      0.0218      0.0266      < 1e-12     0.0218      0.0266
ff_hv   157.10      0.0227      0.0277      < 1e-12     0.0227      0.0277
======  ==========  ==========  ==========  ==========  ==========  =============

Both differences are under 0.05 LSB at every corner, the largest 0.028 LSB (DNL, ff_hv). The
string draws 28.8 uA on the rc netlist and 29.4 uA on the c netlist at tt.

On the second design (1.5 um units), ``make ladder`` in the clean-clone CI run of commit
5b87b4d on 2026-12-25 gave INL differences of 0.019 to 0.026 LSB and DNL differences of 0.011
to 0.015 LSB, the largest both at ff_hv; the c netlist's figures are again zero to rounding.
Against the first design the INL share rose a little and the DNL share nearly halved; the
cause of the DNL change was not looked into.

Shunt resistance
----------------

``rshunt = 1e12`` is in the [spice] options of ``signoff/dac8.toml``, so that a node which a
planted open cuts off goes to ground the same way at every corner. The clean INL must move by
less than 0.01 LSB with it. Two runs at tt were made beside the full run, each on a copy of the
project with that one option changed in ``signoff/dac8.toml`` and ``signoff sim
signoff/dac8_dc.toml dc --corner tt``:

- Without the shunt the sweep does not finish. At code 0 dynamic and true gmin stepping
  failed and source stepping found the point. At code 6, 50 minutes into the run, all three
  failed and ngspice fell back to a transient operating point, and the run was stopped. The
  shunt's 1e-12 S from every node is what ends gmin stepping at every code.
- With ``rshunt = 1e13``, a tenth of the conductance, INL reads 0.00082 LSB and DNL
  0.000048 LSB, against 0.00406 and 0.00014 LSB with the signed-off shunt.

So the shunt moves INL by 0.0032 LSB over nine tenths of its conductance, about 0.0036 LSB in
all, under the 0.01 LSB. The pair of runs that the check asks for, with and without the shunt,
could not be made, and this pair stands in for it. The ladder model had put the effect at
-0.0005 LSB with one shunt on each of its 3,885 ladder nodes; the simulation puts one on every
node of the expanded netlist, the devices' inner nodes too.

Cost
----

A run of the extracted dac8 on the C extraction, measured at review on one core at tt with
KLU: 38 s of reading and expansion, 3.8 GB, and 45 ms a Newton iteration (18 ms load, 22 ms
factor). With ngspice's defaults every code falls back to gmin stepping, about 170 iterations
a code and 1,650 s a run. The target was 100 CPU-s a run, reading included, which leaves about
5 iterations a code.

Attempts
~~~~~~~~

The levers were measured in this order on the first 16 codes at tt (rows 0 and 1), each
a run of a probe deck: the dc bench's header and sources, the sweep cut to 16 codes, and the
netlist of ``signoff sim`` or a copy of it with parks or merged fingers.
``benches/dc_cost/probe.tcl`` writes such a deck and ``make dc-probe PROBE="..."`` runs it;
the runs below were made on 2026-12-23 from decks of the same lines, four to six runs at once
on 8 cores, so an iteration reads 44 to 67 ms and not 45 ms.

=====================================================  ==========  ======  =========  ========
setting (16 codes, tt)                                 iterations  a code  codes to   analysis
                                                                           gmin       s
=====================================================  ==========  ======  =========  ========
defaults, ngspice's own sparse solver                  2,717       170     16         731
KLU                                                    2,718       170     16         171
KLU, Gray-code order                                   2,718       170     16         173
KLU, parks                                             1,915       120     8          127
KLU, parks, 1 Gohm on each logic stack node            1,767       110     7          112
KLU, parks, 1 Gohm on each chain node and row line     1,802       113     7          120
KLU, itl2 = 200                                        2,718       170     16         156
KLU, noopiter                                          1,102       69      16         53
KLU, noopiter, parks                                   1,109       69      16         53
KLU, noopiter, gminfactor = 30                         1,224       77      16         58
KLU, noopiter, gminfactor = 100                        857         54      16         37
KLU, noopiter, gminfactor = 100, vntol = 1e-4          840         53      16         37
KLU, noopiter, gminfactor = 100, merged fingers        1,173       73      16         36
=====================================================  ==========  ======  =========  ========

- Gray-code order. Every code falls back to gmin stepping, which starts again from the
  initial junction voltages, so the order of the codes cannot change the count, and it did
  not. Newton fails even where the code does not change: a sweep that held each code for two
  points fell back at the second point too. Raising itl2 from 50 to 200 changes nothing, so
  the iteration limit is not what stops it.
- Parks. A standard-Vt nfet (0.42/0.15) from each chain node and row line to VSS, driven by
  an inverter from the row's select, 416 devices added to the netlist only. Half the codes
  still fell back, and 1 Gohm more on the logic's stack nodes or on the array's nodes took
  one code more each. In every local code the selected row keeps two or three chain nodes
  off at both ends (T6 and T7 at local code 0, T4, T7 and T8 at code 1), which parks gated by
  the select cannot reach. With the chosen options below parks gain nothing, so they were not
  drawn and the decoder study was not run for them. The sizing report is unchanged.
- Solver options. ``noopiter`` drops the 100 iterations of the plain Newton attempt that
  starts each fallback, and ``gminfactor = 100`` halves the gmin steps. Steps of 30 take more
  iterations. Steps of 300 and 1e10 ran slower and were stopped after 11 and 13 codes, and
  steps of 10,000 made dynamic gmin stepping fail at code 0. itl2 = 10 or 25 and abstol = 1e-10 cost more or gained nothing. The
  chosen options are ``klu noopiter gminfactor=100``, in ``signoff/dac8.toml``.
- Two fingers. The array switches' fingers merged in pairs in the netlist (7,552 devices to
  5,248) halve the reading (23 s against 54 s) and cut the time an iteration by 30 %, but took
  37 % more iterations, so the sweep itself gained nothing. The switch of two fingers does
  not fit the row pitch without a new leaf cell, so it was not drawn.

Full run
~~~~~~~~

``make dc`` on 2026-12-23 ran the five corners on the chosen options, three at once beside
three other runs of the same size. ff_lv and ff_hv passed signoff's 60-minute limit at codes
240 and 233 under that load, so the bench now allows 240 minutes, and the two corners ran
again on their own (``signoff sim signoff/dac8_dc.toml dc --corner ff_lv``, the same for
ff_hv) in six runs at once:

======  ==========  ======  ===========  =========
corner  iterations  a code  analysis, s  wall, min
======  ==========  ======  ===========  =========
tt      13,804      54      763          14
ss_lv   41,145      161     2,100        36
ss_hv   13,381      52      753          14
ff_lv   78,633      307     4,091        69
ff_hv   70,409      275     4,121        70
======  ==========  ======  ===========  =========

A mismatch sample at tt takes 14,600 to 15,400 iterations. The peak memory of a run is 3.49 GB
(``/usr/bin/time`` on the full probe at tt), and the post's ladder model adds about 0.6 GB
after ngspice ends.

``make dc`` of 2026-12-24 ran the five corners at once on an otherwise idle machine, with the
same iteration counts. The analysis took 451 s at tt, 1,255 s at ss_lv, 447 s at ss_hv,
2,488 s at ff_lv and 2,408 s at ff_hv, 32 ms an iteration at ff_lv.

Levers measured on 2026-12-24
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's start-up file for this kit sets ``ngbehavior=hsa``, and in HSPICE compatibility every
point of the sweep is solved as a new operating point, so a run costs about its codes times
one operating point. Two levers were measured on the full form before the short form was
priced:

- ``gminfactor=1000`` in place of 100, the whole full form at the five corners on a copy of the
  project (four runs at once). Every reading at every corner is within 5e-9 LSB of
  ``gminfactor=100``, but the iterations change by -7.3 % at tt, +29.9 % at ss_lv, -0.7 % at
  ss_hv, +5.4 % at ff_lv and +39.3 % at ff_hv (12,792, 53,428, 13,293, 82,841 and 98,085). The
  option stays at 100.
- Spectre compatibility with parks: ``set ngbehavior=spea`` in the start-up file, and the
  parks of "Attempts" added to the netlist, on the full form at tt (``benches/dc_cost/probe.tcl``
  with ``codes=256 netlist=parks``). It took 14,085 iterations and 543 s of analysis, against
  13,804 iterations for the signed-off setting, with five codes falling back to gmin stepping.
  It gains nothing, so the parks are not drawn and the mode stays.

Short form
~~~~~~~~~~

The runs of the short form in "Results", and of the two faults below, five to seven on the
machine at once:

======  ==========  ===========  =========  ============
corner  iterations  analysis, s  wall, s    peak memory
======  ==========  ===========  =========  ============
tt      2,098       76           135        3.49 GB
ss_lv   7,604       268          320        3.49 GB
ss_hv   2,197       75           128        3.49 GB
ff_lv   13,838      505          not timed  not timed
ff_hv   11,183      425          478        3.49 GB
======  ==========  ===========  =========  ============

The wall time includes signoff's own extraction (about 20 s) and ngspice's 37 s of reading.
A run with the half_length_unit fault costs the same; one with open_select_inl costs two to
three times as much at tt and the ss corners (6,367 iterations at tt), where the floating
p-gate shorts taps.

Budget
~~~~~~

A CI pass runs 55 dc runs of the short form (five corners, 40 samples at tt, and five corners
for each of the two dc faults) beside the settle bench's ten. The clean-clone run of commit
b729e64 on 2026-12-24 (8 cores, 23,678 MB available, ``signoff run -j 6``) exited 0 in
4,328 s, 728 s over the 60 minutes:

=====================  =======  ====================================================
stage                  seconds  what runs
=====================  =======  ====================================================
install, tools, build  11
test                   243      857 passed, 10 listed misses
study                  110
edges                  16
ladder                 168
dc-report              21       ``make check-dc-report``
signoff                3,759    rstring256 and dacrow about 40 s, rom16x8 and the
                                validations a few s, dac8 the rest
dc-bound               0        ``make check-dc-bound``
total                  4,328    limit 3,600
=====================  =======  ====================================================

dac8's own stages in that run:

- layout checks: LEF 3 s, LVS, extraction and DRC 22 s each;
- spec: 1,515 s. The 45 dc runs took 996 s, six at once: 91 s at tt and 93 s at ss_hv,
  259 s at ss_lv, 446 s at ff_lv and 394 s at ff_hv, and 95 to 131 s a sample. The five
  settle runs came after them, five at once, about 490 s;
- faults: 2,198 s. signoff gives each fault the cores of the run over the number of faults,
  6 // 5 = 1 (``-j 1`` in each fault's ``run.log.cmd``), so each simulated fault runs its
  five corners one after another, and the five faults run side by side. From the start of
  the stage, half_length_unit ended after 1,377 s (36,637 iterations), open_select_inl after
  1,933 s (52,102) and tree_eighth_width, five settle runs, after 2,197 s (50,971). Four
  runs or fewer were on the machine for the whole stage.

The spec stage is set by the CPU time of its runs, six at once. The faults stage is set by
the longest fault, five runs in series: tree_eighth_width's settle runs. That fault cannot
catch anything while the settling row fails without it (its pending row), but signoff runs
it whole before it finds so. dac8's run alone is therefore at least 22 + 1,515 + 2,197 =
3,734 s, over the 60 minutes even if every other stage ran beside it. With the three faults
before this issue each fault had 6 // 3 = 2 cores, and tree_eighth_width took 847 s in two
waves (CI of ebb9324); the two dc faults brought the count to five and the cores to one.

Levers measured on 2026-12-24 after that run, each on a copy of the project with ``signoff
sim`` at the five corners, five runs at once:

- The settle bench with at most 4 ns between time points in place of 2 ns: 6,471 iterations
  at tt against 10,076 (36 % fewer), but the readings move. At tt the step 0 to 152 reads
  224.0 ns against 219.7 ns, and the step 255 to 0 ends its hold outside its band on REF0,
  so tt, ff_lv and ff_hv read the 300 ns lower bound and ss_hv reads 256.65 ns against
  249.8 ns. Rejected.
- ``bypass=1`` (ngspice skips a device whose terminal voltages moved less than the
  tolerances): the settle bench takes the same iterations (10,070 at tt) and about 12 % less
  analysis time, but reads 234.75 ns at tt, 300 ns (lower bound) at ss_lv, 266.97 ns at
  ss_hv, 209.63 ns at ff_lv and 179.3 ns at ff_hv, against 219.7, 293.0, 249.8, 201.9 and
  170.9 ns. The dc short form at tt reads every figure as before (INL 0.00417539 against
  0.00417538 LSB) in 2,074 iterations against 2,098. Rejected.
- Earlier: ``gminfactor=1000`` costs up to 39 % more iterations at ff_hv and saves 7 % at tt
  only, and Spectre compatibility with parks costs 2 % more at tt ("Levers measured on
  2026-12-24").

signoff starts the spec runs in the order of the specification's rows, so the settle runs
cannot start beside the dc runs. Levers not taken: running the test, study, edges, ladder
and dc-report stages side by side (``make test`` alone peaks at 1.36 GB and took 274 s on
2026-12-24; they would save about 300 s), and running them beside dac8's sign-off, which
needs memory that the spec stage's six runs hold. Neither brings the pass under the dac8
run's own 3,734 s. What is left is a cheaper run: fewer devices a run, as the second decoder
design drops the devices that cannot conduct (each run reads 3.44 GB and 32 s of netlist for
7,144 transistors, 408 resistors and 26,499 capacitors), or fewer faults that need a
transient. The pass does not fit with the first design, and the budget goes to review with
these figures.

Planted faults
--------------

Each patch was applied to a copy of the project with the tap labels, dac8 rebuilt, and the
short form run at the five corners with ``signoff sim signoff/dac8.toml dc`` on 2026-12-24.
The figures are those of the rule above, from the post's own command on each run's
``dc.raw``:

================  ======  ======  ======  ======  ======  =========================
fault             tt      ss_lv   ss_hv   ff_lv   ff_hv   row and limit
================  ======  ======  ======  ======  ======  =========================
half_length_unit  0.304   0.303   0.308   0.471   0.299   dnl, at most 0.25 LSB
open_select       4.67    4.70    4.60    4.76    4.66    inl, at most 0.5 LSB
================  ======  ======  ======  ======  ======  =========================

On the second design (1.5 um units) the faults check of the clean-clone CI run of commit
5b87b4d read the same figures on the short form, 2026-12-25:

================  ======  ======  ======  ======  ======  =========================
fault             tt      ss_lv   ss_hv   ff_lv   ff_hv   row and limit
================  ======  ======  ======  ======  ======  =========================
half_length_unit  0.269   0.268   0.274   0.349   0.263   dnl, at most 0.25 LSB
open_select       4.29    4.33    4.14    4.33    4.07    inl, at most 0.5 LSB
================  ======  ======  ======  ======  ======  =========================

half_length_unit is caught at every corner with 0.013 to 0.099 LSB to spare, close to the
decoder study's -0.263 to -0.273 LSB on the schematic string (design review D5); a unit
shorter than 1.5 um would lose it first at ff_hv.

The full form of 2026-12-23 read half_length_unit at 0.298 to 0.309 LSB and open_select at
4.60 to 4.76 LSB on the first design. The short form catches both at every corner, and no code was added to the
list for either fault. At ff_lv half_length_unit reads higher on the short form because the
unit lies in row 12, whose unswept steps carry the decoder error's range of that corner.

half_length_unit draws unit XR100 at half the string's unit length, in layout and netlist.
open_select cuts row 24's A2GB line in the layout only, and every corner reads it
non-monotonic too. Its cut fails LVS, so the extracted nets carry positional names except
those labelled in dac8's top cell, which now include the taps, and the ladder model cannot
find the switches. The post then prints the readings' figures and leaves model_error_lsb
unmeasured, which fails that row as well.

Both faults are entered in ``signoff/dac8.toml``, half_length_unit on spec:dnl and
open_select_inl on spec:inl, and CI runs them. half_length_unit stays entered in
``signoff/rstring256.toml`` too, where it is caught on the string's own dnl row.

What runs where
---------------

``signoff/dac8.toml`` runs in CI with the layout checks, the area, the short forms of the dc
and settle benches at the five corners, the 40 mismatch samples on the short dc form, and the
planted faults. ``signoff/dac8_dc.toml`` holds the full dc form; CI validates it. ``make dc``
runs it at the five corners and writes the report, ``make mc SEEDS=400 SEED=1`` runs its
mismatch samples, and ``make dc-probe`` runs one setting of the cost study on a run deck of
``make dc``. ``make mc-taps`` runs the mismatch samples' stand-in of doc/dac8_mc.rst. Both
configurations include ``signoff/dac8_cell.toml``, the layout and solver options.
