dac8 dc bench and ladder model
==============================

The dc bench reads REF0 and REF1 of dac8 at all 256 codes and gives the static rows of the
specification: INL, DNL, monotonic, string current and the ladder model's agreement. It is
built and tested, but its figures so far come from the ladder model alone. It does not run in
CI, because one run on the extracted dac8 does not finish there. The measured cost is below,
with what was tried.

Bench
-----

``benches/dac8_dc.sp`` is one ``.dc`` sweep of a code source from 0 to 255. Eight behavioural
sources turn the code into D0..D7 at VDD level (bit i is floor(c / 2^i) - 2 floor(c / 2^(i+1)),
with half a code of offset), so that the kit's subcircuits are expanded once a run and each
code starts from the solution of the one before. VREFH is 1.6 V, VREFL 0.2 V, and each output
carries its 0.5 pF, which a dc sweep does not see.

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

Ladder model
------------

``measure/ladder.py`` reads the string from the extracted netlist: every wiring resistor on
the tap nets and on VREFH and VREFL, and every unit that is not a dummy. Each unit takes the
kit's nominal resistance at the run's own corner, from one ngspice operating point of a single
unit under the corner header of the run's deck with mismatch switched off, at the 5.47 mV a
unit sees. The model drops dangling wiring and merges series chains (3,885 nodes of the
extracted dac8 come down to 269), solves the rest with numpy, and gives each reading the mean
voltage where the nfet and pfet of that row's first switch touch the tap.

Checks of the model, each run once:

- The unit resistance against the kit's equations by hand: 186.0416 ohm at tt and 27 C,
  129.3995 ohm at l = 1 um, and 206.4853 ohm with ss devices, res high and -40 C. ngspice and
  the hand figures agree to better than 1e-12 in each.
- The solved ladder of the extracted dac8 against ngspice on the ladder alone (its wiring and
  408 kit resistors, with the same unit resistance in both): 29.6222 uA against 29.6221 uA
  from VREFH, and tap voltages within 1e-9 V.
- A hand-solved four-unit ladder with a dead-end branch and a series wire, in the tests.

The model's own figures on the extracted dac8, with the units of each corner. They come from
``python3 -m measure.ladder build/extracted/dac8.spice RUN_DECK`` on 2026-12-23, where
RUN_DECK is the deck that ``signoff sim`` wrote for that corner (``make dc`` leaves them in
build/dc/spec/dc/CORNER/run.sp), and ``signoff extract signoff/dac8.toml dac8`` wrote the
netlist:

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

Shunt resistance
----------------

``rshunt = 1e12`` is in the [spice] options of ``signoff/dac8.toml``, so that a node which a
planted open cuts off goes to ground the same way at every corner. The clean INL must move by
less than 0.01 LSB with it. The ladder model with 1e-12 S from each of the 3,885 ladder nodes
to ground moves the INL by -0.0005 LSB, and no reading by more than 0.004 LSB. Nodes off the
ladder draw their shunt current through an on switch or not at all. A pair of dc runs with and
without the shunt, which would show this on the simulation itself, was not made.

Cost
----

Every figure below was measured on 2026-12-23 with ngspice 45, one thread a run, on the run
decks that ``signoff sim`` writes or on probes cut from them, at tt unless a line says
otherwise. The partial decoders are the schematic's own subcircuits with the rest driven by
ideal sources.

=============================================================  ===============================
extracted dac8 (rc), reading and expanding the netlist           82 s (load 38 s, expansion
                                                                 44 s), 3.7 GB a run
extracted dac8, KLU                                              dynamic gmin stepping at
                                                                 every code; 28 CPU-min for
                                                                 the first two codes, stopped
extracted dac8, coupling capacitors moved to ground, KLU         first code 329 iterations,
(a probe, not signoff's netlist)                                 71 s (factor 47 s)
extracted dac8, ngspice's own sparse solver                      first code not solved after
                                                                 27 CPU-min, stopped
whole dac8, schematic, sparse solver, five corners               gmin stepping at every code,
(``signoff sim --schematic``)                                    about five codes a corner when
                                                                 signoff's 30-minute limit
                                                                 stopped each run
whole decoder, schematic, ideal taps, KLU                        gmin stepping at 15 of 16
                                                                 codes, 313 iterations a code,
                                                                 0.045 s an iteration
predecoder and tree, row lines driven, KLU                       27 iterations a code
predecoder, 4 array rows and tree, KLU                           43 iterations a code
predecoder, 16 array rows and tree, KLU                          gmin stepping at every code
predecoder, 16 array rows and tree, sparse solver                56 iterations a code, no
                                                                 stepping, 4.5 s a code
=============================================================  ===============================

The unselected rows leave their row lines and chain nodes floating, tied to the string only
through off switches. With 16 or more such rows KLU reports the matrix singular and falls
back to gmin stepping at every code. The sparse solver keeps Newton's iteration on 16 rows,
but on the whole dac8 it steps gmin at every code too, and it is far slower on the 75,000
equations of the extracted netlist. A code takes tens of Newton iterations in any case,
because the predecoder and the row decoders switch full swing. signoff also stops a run
after 30 minutes unless the bench sets ``minutes``.

Against the CI budget of 120 CPU-min on two cores, a CI pass would need 55 runs of the bench
(five corners, 40 samples at tt, and five for each of the two dc faults). Even if every code
of the extracted dac8 took only the 43 iterations of the partial decoder, at the 0.2 s an
iteration of the KLU probe, a run would cost about 37 CPU-min after its 82 s of set-up, and
the 55 runs about 35 CPU-hours. The plan's figure of 50 to 120 CPU-s a run assumed a few
iterations a code.

What runs where
---------------

``signoff/dac8_dc.toml`` is dac8's configuration with the dc bench added. CI validates it and
does not run it. ``make dc`` runs it at the five corners and ``make mc SEEDS=400 SEED=1`` runs
its mismatch samples, each with ``signoff sim``. Neither has finished a run on the extracted
dac8, so no mismatch report exists yet. The rows stay in ``signoff/pending`` with the figures
above.

The planted faults of these rows are built:

- half_length_unit draws unit XR100 at half the string's unit length, in layout and netlist.
  LVS stays clean and the extracted netlist holds one unit at l = 1 um. The ladder model of
  that netlist reads DNL 0.30 LSB at tt. signoff catches it in CI on the string alone, whose
  own dnl row (``signoff/rstring256.toml``) has the same 0.25 LSB limit. dac8's dnl row needs
  the dc bench.
- open_select cuts row 24's A2GB line, the p-gate line of its first switch of local tap 8, in
  the layout only. LVS fails on it in CI (open_select_lvs). open_select_inl needs the dc bench.
