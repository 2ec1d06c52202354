dac8 decoder study
==================

This study fixes the devices and sizes of the dac8 decoder on a schematic model of the whole
DAC before any decoder layout. It judges two targets at every locked corner and at the
crossings: settling of at most 170 ns at ss_lv, which keeps a third of the specification's
250 ns for the extracted layout, and a leakage error of at most 0.1 LSB at ff_lv.

@SUMMARY@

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

The array switches are drawn in the row cell as four fingers of 1/2 um (doc and signoff
configuration ``dacrow``). The 2-bit tree and the top group's tree see terminals within
0.4 V of VDD when off, so their p-devices are long; at l = 0.5 um the leakage error at
ff_lv reaches 0.10 to 0.11 LSB (attempts below). The array of the top group keeps
l = 0.35 um: its off switches see at most 2 LSB across them in the selected row, and the
dc readings at codes 191 to 255 stay within 0.06 LSB.

@RESULTS@

Attempts
--------

Every attempt below is one ``make study-settle`` run at ss_lv with the named sizes and
transitions; the sizes not named are the generator's at the time, given in the first line of
each table. Settling is the slower of REF0 and REF1.

Attempt 1, the plan's sizes, and attempt 2, wider array switches (array 3/6 um unless named,
trees 4/8 um, top tree and 2-bit tree 4/24 or 5/30 um at l = 1 um, unfolded):

==================================================================  ==========  ============
sizes                                                               step        settling
==================================================================  ==========  ============
plan: array 1/2, trees 4/8, top tree and 2-bit tree 4/24            0 to 128    304.2 ns
array 3/6, trees 4/8, top tree and 2-bit tree 5/30                  0 to 128    262.6 ns
==================================================================  ==========  ============

Attempt 3, folded array switches and wider trees (defaults: array 3/6 um tap side and 4/8 um
row-line side, folded; trees 5/10 um; top tree and 2-bit tree 5/30 um at l = 1 um):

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
4 fF of wiring and the junction of its first switch, about 3 fF for a 4/8 um pair folded on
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

The case holds. The falling steps into mid-string are slower than 0 to 128 at the slow
corners, and the step into the top group's interior is the slowest step at @SLOWEST@ of
the ten corners and crossings. The settle bench of dac8 must carry both.

Power-up
--------

@POWERUP@
