Design review findings
======================

The first plan of dac8 and rom16x8 was reviewed for ordinary operation, for limits, errors
and mode changes, and for budgets. Each finding below is the failing case in a line, its
severity, what was done, and what covers it now. "Not covered yet" means that the part
which would show the fault is not built; its row stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Code 127 at ff, res low, 1.62 V, 85 C: the off low-Vt p-switch of the 2-bit tree
       (l = 0.35 um) leaks 0.45 to 0.8 uA from the top group into REF0; 127 reads about
       3 LSB high and 127 to 128 steps by -1.7 LSB.
     - high
     - The p-device length is chosen by stage: l = 1 um in the 2-bit tree and the top
       group's 3-bit tree. The leakage deck is biased with its source at 1.6 V and VDD at
       1.62 V.
     - The decoder study's dc readings at every corner and crossing and its leakage deck
       (doc/decoder_study.rst: 0.049 LSB at worst), the dc readings at ff_lv in every CI
       run, and the row cell's select bench near VREFH (signoff/dacrow.toml). The dac8
       layout draws the second decoder design, whose long p-devices stand in the top
       group's array and trees and in the 2-bit tree (144 array switches and 36 tree
       switches at l = 1 um in the built netlist; tests/tcl/tree.test builds the table).
       The full dc bench on the extracted dac8 reads INL 0.071 LSB at ff_lv and stands
       0.075 LSB from the ladder model, inside model_agreement's 0.1 LSB
       (doc/dac8_dc.rst, "Results"); the first design read 0.124 LSB there. The crossing
       ff_lv_reshigh is in doc/crossings.rst.
   * - R2
     - Code 0 to 128 at ss, res high, 1.62 V with both outputs loaded: 231 to 284 ns,
       because every row's chains hang on the string.
     - high
     - Row gating of the tap-side array lines by a decoder row beside each row; switch
       widths from the decoder study. No sizing reaches the 170 ns target at ss_lv: the
       chosen sizes read 241 ns on the schematic with estimated wiring, and the string's
       own RC with the switches' junctions sets the floor. The array switches put the tap
       and the row line on their inner diffusion strips, as the study assumed.
     - The decoder study's chained settling transient at every corner and crossing
       (doc/decoder_study.rst), and its step 0 to 128 at ss_lv in every CI run. The settle
       bench on the extracted layout reads 291.6 ns at ss_lv, so the settling row stays
       open (doc/dac8_settling.rst).
   * - R3
     - ngspice spends 13 to 25 s expanding the kit subcircuits; 256 separate operating
       points, 5 corners, 40 samples and the faults come to at least 145 CPU-min.
     - high
     - One ``.dc`` sweep a run for the dc bench, one chained transient a corner for settle,
       and a stage time table in every CI log.
     - The stage time table of ``.ci/run``. The dc bench of dac8 is built as one sweep, and
       its cost was measured (doc/dac8_dc.rst): on the extracted dac8 a run does not finish
       within the CI budget, because KLU falls back to gmin stepping at every code and the
       sparse solver is slower still. On the C extraction with the chosen solver options a
       run costs 800 to 4,100 CPU-s by corner, so CI runs a short form of 41 codes and the
       full form runs outside CI (``signoff/dac8_dc.toml``, review findings C2, D2 and D3). The settle bench is one chained transient a corner, in a full
       form outside CI and a short form in CI (doc/dac8_settling.rst).
   * - R4
     - Magic exits 0 after an error in a sourced script, and ``load`` of a missing file
       makes an empty cell; a failed tcltest run exits 0; ``scan "1G" %x`` returns 1.
     - high
     - acatap.tcl runs the library and every recipe inside one catch that exits 1; the Tcl
       test runner turns the failure count into an error; the guard-ring command fails on
       an empty cell; counts are read as plain decimals. The guard-ring check first counts
       the string's resistors against the schematic, and fails on an empty or missing cell
       or layout.
     - tests/test_magic.py: a recipe that fails, a missing recipe and a recipe that builds
       nothing each fail ``make``; a failing tcltest case fails the run.
       tests/tcl/check_guardring.test: an empty cell, a missing cell, layout or netlist, a
       count one dummy off, and cuts of the ring each fail the check, and the missing_guard_ring
       fault fails ``make check-guardring`` in every CI run (doc/dac8_layout.rst, section
       "Guard ring"). The strict hex reader of rom16x8 is not built yet.
   * - R5
     - With no current drawn from REF, a cut gate line of a transmission gate floats where
       the solver's fallback leaves it, and the opened-select fault is caught by chance.
     - high
     - ``rshunt = 1e12`` in the signoff options of dac8, and the cut placed on a row's /A2
       line above row 16.
     - ``rshunt = 1e12`` is in dac8's signoff options. A dc run with a tenth of the shunt
       puts its effect on the INL at about 0.0036 LSB, and a run without it does not finish
       (doc/dac8_dc.rst, section "Shunt resistance"). The open_select patch cuts row 24's
       A2GB line and fails LVS in every CI run (fault open_select_lvs). On the dc bench
       outside CI it reads INL 4.6 to 4.8 LSB at every corner, and it is entered as
       open_select_inl in ``signoff/dac8_dc.toml``.
   * - R6
     - A drain contact stored a 0, so the single sense inverter read every word inverted.
     - high
     - A contact stores a 1.
     - Not covered yet: rom16x8 is not built.
   * - R7
     - With ss at 85 C and ff at -40 C no locked corner reached the switch dead band or the
       p-switch leakage.
     - high
     - The low-supply corners are ss_lv at -40 C and ff_lv at 85 C; the other pairings are
       crossings.
     - signoff/corners.toml, used by every configuration; the crossings run in the decoder
       study, and ``make crossings`` runs dac8's dc, step and power-up benches on the
       extraction at the five crossings (doc/crossings.rst).
   * - R8
     - VREFH at 1.6 V with VDD unpowered forward-biases the p+ of the switches on high taps
       into their n-well and pulls VDD to 0.67 V, drawing 69 uA.
     - medium
     - VDD must be on first and off last, with neither reference above VDD + 0.3 V; a
       power-up bench reports the VREFH current.
     - The decoder study's power-up runs (doc/decoder_study.rst): with the chosen switches
       VREFH supplies 144 to 158 uA and VDD rises to 0.8 to 0.9 V. The power-up bench of
       ``make crossings`` on the extracted dac8 reads 132 to 159 uA and 0.64 to 0.89 V at
       the five crossings (doc/crossings.rst, "Power-up"). The rule goes into the dac8
       datasheet, which is not written yet.
   * - R9
     - s and /s drive 160 gates, about 0.8 pF with wire, not 0.3 pF, so the planned driver
       gives a 5 ns edge.
     - medium
     - Drivers sized for the full load; with row gating the tap-side lines are local to
       each row.
     - The predecoder edge bench (doc/dac8_layout.rst) drives each line's gates and its
       extracted wiring from the predecoder's own netlist at every locked corner. The
       settle bench drives D0..D7 through the extracted predecoder with 0.2 ns edges.
   * - R10
     - The half-length unit reads DNL -0.30 LSB against 0.25, a thin margin that a shorter
       unit would lose; the string area was under-counted.
     - medium
     - The area estimate is 45,000 um2. The review of the unit-length change (U3 below)
       replaced the rest of this fix: the unit is no longer held at 2 um for the fault's
       sake, and the patch draws half the chosen length.
     - dac8 is built at l = 2 um with an area of 50,042 um2 (signoff's area row,
       ``signoff run signoff/dac8.toml`` on 2026-12-23). The half_length_unit patch fails
       the string's own dnl row in CI at 0.295 to 0.305 LSB (``signoff/rstring256.toml``).
       On dac8's dc bench outside CI it reads DNL 0.298 to 0.309 LSB at every corner and is
       entered in ``signoff/dac8_dc.toml``.

Second reading
--------------

A second reading of the plan and the specification raised three cases. Nothing was
simulated for them at the time.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - case
     - failing case
     - what was done
     - covered by
   * - 1
     - CI runs short forms of the benches, and nothing says what a short form leaves out. A
       dc sweep that skips a row with a leaky switch, or a settle list without one of its
       transitions, lets a row for all codes pass on a subset.
     - Every bench that feeds a signoff row runs all 256 codes and every listed transition,
       in CI as well. Time is saved by solver settings and by one sweep or one chained
       transient a run, never by fewer codes. Short forms belong to developer targets only.
     - The dc bench sweeps all 256 codes in one run. A run costs several times what CI's
       budget gives it, so it runs outside CI and the rows stay pending; no code was
       dropped to make it fit. The settle bench's short form in CI, which the review of the
       bench-cost change (C2) brought in, holds the branch steps and every locked corner's
       slowest step of the last full form; the full form runs every listed step outside CI
       and a test fails when the short form lacks a slowest step of its report.
   * - 2
     - The settling list's large falling steps all end at T0 or T1, where the string's
       resistance is almost nil, and its top-group steps end at 1.6 V, the easiest point
       for the l = 1 um p-devices. 255 to 112 needs more time constants than 0 to 128.
     - The study's chained transient adds 255 to 112, 255 to 116, 0 to 140 and 0 to 200.
       The case held: 255 to 116 is the slowest step at ss_lv, and 0 to 200 was the
       slowest everywhere before the top group's p-devices were narrowed.
     - The decoder study (doc/decoder_study.rst) and the full form of the settle bench,
       where 255 to 116 reads 286.9 ns at ss_lv, second only to 0 to 127.
   * - 3
     - DNL does not say which readings form a step. With an error common to both outputs
       at one code (both lifted 0.4 LSB at code 127), the step within each code stays
       1 LSB and DNL reads 0, while the real step from 127 to 128 is 0.6 LSB.
     - DNL and monotonic are judged over three sets of steps: the lower output between
       codes, the upper output between codes, and upper minus lower within each code. A
       tap's two readings are never averaged.
     - measure/dac.py, with tests/test_dac.py, which plants that common shift, called by
       the dc bench's post script (measure/dac8_dc.py).

Review of the unit-length change
--------------------------------

The plan made the unit length the last lever for settling, to be decided on the extracted
settle bench, and a review of that change broke it in five places.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - A unit shorter than 1.77 um gives a row pitch that holds no 11 met3 tracks, and the
       decoder computed its pitch as if l = 2 um.
     - high
     - The row pitch is the larger of the unit's height plus the gap and 6.93 um.
       ``aca::decoder`` takes the unit length (``-length``), and ``aca::dac`` refuses a
       string of another row pitch and names the gap it needs.
     - tests/tcl/tree.test: the pitch is 6.94 um at l = 1.78 um and 6.93 um at 1.77, 1.765
       and 1.4 um, and a string at l = 2.5 um is refused. dac8 is built and signed off at
       l = 2 um. Built on a copy at l = 1.4 um with the named gap of 1.37 um, dac8 is LVS
       clean but has 192 met4 spacing errors where the rows' E and O lines meet the tree
       column (doc/dac8_settling.rst, "Unit length"), so no shorter unit is signed off.
   * - U2
     - The settling table quoted the faster of two schedules (231 to 235 ns at 2 um, not
       247 ns).
     - high
     - The table holds the slower readings and the window of 1.32 to 1.6 um.
     - The record of attempts in doc/dac8_settling.rst, "Unit length", on the extracted
       dac8's full form at ss_lv. The study's 0 to 128 at ss_lv reads 246.7 ns in
       ``make study-ci``, the slower schedule, against 281.6 ns extracted.
   * - U3
     - At l = 1.4 um a patch that draws the unit at 1 um reads -0.141 to -0.148 LSB and
       misses dnl.
     - high
     - The patch draws one unit at half the chosen length.
     - The half_length_unit patch draws unit XR100 at ``$length / 2.0``; at l = 2 um it
       fails the string's dnl row in CI at 0.295 to 0.305 LSB. The unit stays at 2 um, so
       the patch was not rerun at another length.
   * - U4
     - The settle chain and its eighth-width fault take 41 to 49 CPU-min each on the
       schematic, and more on the extracted netlist.
     - high
     - A budget table that each bench's issue measures under ``taskset -c 0,1``, and
       savings in a fixed order. Nothing is dropped.
     - The stage time table of ``.ci/run``. The dc bench runs outside CI (doc/dac8_dc.rst).
       The settle bench runs in CI in its short form and its fault, measured in
       doc/dac8_settling.rst, "Cost", on this machine's 8 cores.
   * - U5
     - 255 to 116 and 0 to 200, the slowest steps of the study, were not in the settling
       list.
     - medium
     - Both are in the list, with 255 to 112, 0 to 140 and each corner's slowest target.
     - The full form of the settle bench holds all eleven and each corner's slowest
       target by path resistance, from 0 and from 255; the short form in CI holds every
       locked corner's slowest step of the committed report, which a test checks. The step
       from 0 to that target is the slowest at every locked corner.

Review of the bench-cost change
-------------------------------

The bench-cost change moved dac8's benches to the C extraction, listed the dc bench's convergence levers,
and set a budget for CI on signoff's three stages. A review of that change found five faults.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - signoff's ``-j`` counts only cores. Eight runs of the extracted dac8 at 3.8 GB each
       do not fit in 24 GB, so the out-of-memory killer would void a run in every CI pass.
     - high
     - ``.ci/run`` computes ``-j`` from the memory available at its start and 3,700 MB a
       run (3.49 GB measured on the dc and settle runs, the dc post's ladder model after
       ngspice has ended), at most
       the cores, and fails when not one run fits. It passes ``-j`` to every ``signoff run``
       and prints it with the cores and the memory under the stage times.
     - The last line of the stage table in every CI log.
   * - C2
     - The budget packed every stage five wide, but the layout checks run one after
       another and the faults run last, one core each, so dac8 alone took about 77 min.
     - high
     - The budget is written on signoff's three stages, with targets of 100 CPU-s a dc run
       and 150 CPU-s a settle run.
     - The attempts and the full run in doc/dac8_dc.rst, section "Cost". No lever brought a
       dc run near 100 CPU-s (about 800 CPU-s at tt and 2,100 at ss_lv), so CI runs the dc
       bench in a short form of 41 codes (about 135 s at tt and 480 to 560 s at the ff
       corners, finding D2 and D3 below). The settle
       bench's short form costs about 600 CPU-s a run, four times its target, and runs in
       CI with its fault (doc/dac8_settling.rst, "Cost").
   * - C3
     - A 270 ns hold turns the eighth-width tree fault into a run that errors instead of a
       row that fails.
     - high
     - A window that ends outside its band prints the hold length as a lower bound.
     - tests/test_dac8_settle.py: a step that never enters its band, a tail that moves away
       and a window just outside its band each give the lower bound, and a missing or
       garbled waveform fails. The tree_eighth_width fault is entered on the settling row
       and reads lower bounds of 500 ns at ss_lv on the full form. signoff judges no catch
       while the row fails without the fault at ss_lv, so the fault stays pending.
   * - C4
     - The target of 10 Newton iterations a code sat below the measured floor of 27.
     - medium
     - Today's figures stand beside the targets, and fewer devices and more runs at once
       count as levers too.
     - The iterations a code of every attempt in doc/dac8_dc.rst, section "Cost". Every
       code of the extracted dac8 falls back to gmin stepping, and the chosen solver
       options bring that to 54 iterations a code at tt and 161 at ss_lv.
   * - C5
     - Parks gated by the row select leave floating chain nodes in the selected row (local
       code 4 leaves the chains of T3 and T2 off at both ends).
     - medium
     - Parks are taken to clear the floating nodes of the 31 unselected rows only.
     - The park attempt in doc/dac8_dc.rst, on the extracted netlist with parks added, and
       the count of the selected row's floating chain nodes there (two or three in every
       local code). Parks gained nothing with the chosen solver options, so they were not
       drawn and the decoder study was not run for them.

Review of the second decoder design and the dc short form
---------------------------------------------------------

A review of the plan's second decoder design, the settle bench's neighbour codes, the dc short
form and the budget found five faults. D1, D4 and D5 concern the second decoder design, which
the decoder study chose (doc/decoder_study.rst, "Second decoder design") and which dac8 is
now built with (doc/dac8_layout.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - A chain of standard-Vt p-only switches steps REF from 0.2 V to T192 in 1,187 ns at
       ss_lv, against 149 ns with low-Vt gates.
     - high
     - The top group keeps low-Vt gates with the p-device at l = 1 um, and every one-device
       choice is judged on the large-signal step from the far code.
     - The decoder study's design tables (benches/study/designs/): no standard-Vt device in
       any attempt, the top group's p-devices at l = 1 um, and each choice judged on the
       large steps from the far code into each group (0 to 64, 127, 128, 192 and 255 to 63,
       112, 116, 127) at every locked corner and crossing, not on Ron alone. That run
       caught attempt D's n-only last level, which reads 255 to 127 in 422.7 ns at ss_lv (doc/decoder_study.rst, "Second decoder
       design", runs of 2026-12-24 and 25). ss_1v98_m40c is among the study's crossings.
       On the layout of the second design, ``make settle`` of 2026-12-25 runs every
       locked corner's targets with their neighbours from 0 and from 255 (33 steps a
       corner) and each crossing's own: the rise 0 to 192 into the top group is the
       slowest step at four locked corners and four crossings, and the fall 255 to 128 at
       ss_lv (274.1 ns) and ss_lv_reslow (doc/dac8_settling.rst, "Full form").
   * - D2
     - Moving every unread tap by the single largest decoder error reads a step between two
       unread taps as 0 LSB whatever the decoder does there, so the short form can read
       below the full form; codes 63 and 191 were not swept; a guard against the committed
       report alone passes a stale report.
     - medium
     - The short form sweeps code 8r of every row, both sides of every group boundary, 255
       and every code of the full-form report. A reading it does not sweep is bounded by its
       tap net over its row's swept codes and the sweep's decoder error range; a step with
       such an end is widened by that range. The report records the extracted netlist's
       digest.
     - ``make check-dc-report`` in every CI run (the digest and the code list against the
       netlist just extracted), ``make check-dc-bound`` after every CI sign-off (no figure of
       the short form better than the full form's at any corner), and
       tests/test_dac8_dc_short.py, tests/test_dc_report.py and tests/test_dac.py. The
       readings and steps of the full form against the short form's ranges at the five
       corners are in doc/dac8_dc.rst, "Second reading": all within at ff_lv, up to 9e-5 LSB
       outside at the other corners. A string that moves between codes of one row, or a
       bump that appears between two unswept codes, is not bounded; test cases keep both
       as listed misses.
   * - D3
     - The budget priced dc runs from 16-code probes two or three at once and a settle fault
       in one wave, so the pass was put at 58 minutes on wrong figures.
     - medium
     - The budget table is rebuilt from the project's own runs, and ``.ci/run`` prints each
       stage against the 60-minute limit.
     - The stage table of every CI log, with the running total against 3,600 s. The
       clean-clone run of commit b729e64 took 4,328 s, with dac8's spec stage at 1,515 s and
       its faults at 2,198 s, so the pass does not fit. signoff gives each of the five faults
       one core, so tree_eighth_width's five settle runs go in series and dac8's run alone
       takes at least 3,734 s. doc/dac8_dc.rst, "Budget", gives the figures and the levers
       tried (4 ns time points and ``bypass=1`` both move the settle readings, so neither is
       taken), and the budget goes to review. On the second design the clean-clone run of
       commit 5b87b4d took 4,321 s (signoff 3,720 s at -j 5, dac8's spec 1,539 s and faults
       2,144 s). Not covered yet: the pass within 60 minutes.
   * - D4
     - At ss_hv the step 0 to 152 reads 247.2 ns on the full settle form and 249.8 to 250.5 ns
       on CI's short forms, with about 9 ns more on the rc extraction.
     - high
     - 225 ns for every step at all five locked corners and 250 ns at the crossings, with the
       rc difference recorded for each corner's slowest step.
     - The study's model reads each locked corner's slowest step of the extracted first
       design within 4.1 % (ss_hv 256.4 ns against 247.2 ns, doc/decoder_study.rst, "The
       model against the layout"). The chosen second design is judged against 225 ns at
       all five locked corners, ss_hv included, and misses it (doc/decoder_study.rst,
       "What it misses"); the rows stay in signoff/pending. On the extracted second design
       ``make settle`` of 2026-12-25 reads ss_hv at 256.9 ns and ss_lv at 274.1 ns, so the
       row fails at both, and the model read every corner's 0 to 192 within 5 %
       (doc/dac8_settling.rst, "Against the study's model"). On the rc extraction the
       slowest step reads 0.4 ns slower at ss_lv and 9.7 ns slower at ss_hv than on the C
       extraction, and run alone it reads 19.4 ns slower at ss_hv than inside the full
       form's chain, so the code history is a margin of its own (doc/dac8_settling.rst,
       "rc and c extraction"). Not covered yet: the rc runs at tt, ff_lv and ff_hv.
   * - D5
     - At a 1.16 um unit, which 45 uA would allow, half_length_unit reads about -0.225 LSB
       and is no longer caught.
     - medium
     - The unit is shortened only as far as settling needs and never below 1.32 um, and the
       fault is read at the chosen length at every corner.
     - The study chose a 1.5 um unit, since the string's own recovery sets the slowest
       step. half_length_unit reads -0.263 to -0.273 LSB at that length on the schematic
       string at the five locked corners and -0.263 to -0.273 LSB at the crossings, and the
       string draws 40.93 uA at ff_hv (doc/decoder_study.rst, "The unit length", halfunit
       decks of 2026-12-24). At 1.32 um it would read -0.247 LSB at ff_hv and draw 43.7 uA.
       dac8 is now built at 1.5 um (doc/dac8_layout.rst) and draws 40.93 uA at ff_hv on
       the full dc form (doc/dac8_dc.rst, "Results"). The fault patch applies to the new
       layout, which stays DRC and LVS clean with it; it is read at the five corners by
       the faults check of every CI run on the dc short form: 0.263 to 0.349 LSB in the
       clean-clone run of commit 5b87b4d, caught at every corner, ff_hv with 0.013 LSB to
       spare. On the first design, at 2 um, it read 0.299 to 0.471 LSB there.
