dac8 layout
===========

dac8 is built in one Magic run by ``blocks/dac8.tcl`` (``make dac8``) from three calls and
the table of the decoder's switches::

    aca::rstring -name dac8_string -units 256 -device res_high_po_5p73 -length 1.5 -gap 1.38 -dummies 2 -ring ptap
    aca::decoder -name dac8_decoder -array 3 -tree 3 -tree 2 -design $switches -length 1.5
    aca::dac -name dac8 -string dac8_string -decoder dac8_decoder

The recipe writes build/gds/dac8.gds, build/mag, build/netlist/dac8.spice (every subcircuit
that dac8 places, then dac8 itself) and build/lef/dac8.lef. The switches are the second
decoder design that the decoder study chose (doc/decoder_study.rst, "Second decoder
design"). A test holds the recipe's table to the study's copy of it
(benches/study/designs/chosen.txt).

Switches
--------

``$switches`` gives every stage's switch in each group of eight rows as n width, p width
and p length in um. A width of 0 leaves that device out. All devices are low-Vt, n at
l = 0.15 um.

==============================  ==============  ==============  ==============  ==============
stage                           group 0         group 1         group 2         group 3
==============================  ==============  ==============  ==============  ==============
array, tap side (array)         n 4             4/8, l 0.35     4/8, l 0.35     4/8, l 1
array, row-line side (array2)   n 4             4/8, l 0.35     4/8, l 0.35     4/8, l 1
3-bit tree, three levels        n 5             5/10, l 0.35    5/10, l 0.35    5/10, l 1
2-bit tree, first level         n 5             5/10, l 0.35    8/10, l 1       5/10, l 1
2-bit tree, last level, half    lower: 16/10    lower: 16/10    upper: 8/10     upper: 8/10
                                l 1             l 1             l 1             l 1
==============================  ==============  ==============  ==============  ==============

The last level's switches serve a half of the string each, groups 0 and 1 or groups 2 and 3.

Group 0 passes T0 to T64, where an n-device alone conducts well. The p-devices of group 3
and of the 2-bit tree's outer switches are 1 um long because they leak least there (the
decoder study's section "What the devices do").

The switches of one column share one outline, so that their bars and pins line up from row
to row: the outline holds the widest n finger and the widest p finger of the column, and a
narrower device lies against the cell's middle with its gate drawn on to the fixed gate bar.
``aca::decoder_frame`` picks the outline that costs the fewest fingers:

=============  ========================  =============================================
column         outline (finger, um)      fingers
=============  ========================  =============================================
array rows     n 1, p 2                  4 in every switch
tree column    n 1.6, p 2                n-only 5 um: 4; 5/10 and 8/10: 5; 16/10: 10
=============  ========================  =============================================

Every array slot is as wide as the widest switch, the group-3 switch with its 1 um p-devices
(5.73 um), so that the vertical lines run straight through all 32 rows. In the tree column
each slot is as wide as the 16/10 switch of the last level.

Floorplan
---------

::

    +----------------+-------------------------------------------+--------------+
    | string         | 32 array rows: 18 switches and a decoder  | tree column  |  REF0, REF1
    | 256 units,     | row each, at the string's 7.04 um pitch    | 124 switches |  at the top
    | dummies, ring  |                                           |              |
    +----------------+-------------------------------------------+--------------+
                     | predecoder: 58 logic leaves and a routing channel        |
                     +----------------------------------------------------------+
                       D0..D7 at the bottom edge

================================  ====================================
bounding box                      271.39 um x 252.645 um
area (signoff's area row)         68,662 um2 (specification: 80,000)
array row                         135.32 um wide, 7.04 um pitch
tree column                       55.18 um wide
predecoder                        19.735 um tall
devices                           7,064 after netgen's merging
================================  ====================================

The figures of this note come from ``signoff run signoff/dac8.toml --only drc,lvs,lef`` and
the recipe's own layout figures on 2026-12-25, on commit f730f1d. The row pitch is set by
the 11 met3 tracks of a row, with met4 between the two row lines that rise on neighbouring
tracks (0.64 um a track); the string's rows stand 1.38 um apart to meet it.

Wiring against the first design, from the C extraction (``python3 -m measure.extracted_caps``
on each layout; mean fF of a node, to ground and to its neighbours):

=========================  ======  ==============  ===============
node                       count   first design    second design
=========================  ======  ==============  ===============
row lines E and O          64      29.8            37.2
taps                       255     24.2            29.6
chain nodes of the array   288     4.7             4.9
3-bit tree nodes           56      10.7            11.1
2-bit tree nodes           4       22.6            23.1
=========================  ======  ==============  ===============

The row lines and taps carry a quarter more than before because the array slots are 2.6 um
wider: the taps' met3 tracks and the row lines' met4 cross 18 of them. Placing each group's
3-bit tree beside its eight rows, which the plan allows, is what the layout already does, so
it shortens nothing. The levers left are slots of their own width in group 3's rows, which
need every vertical line to jog at the group's edge, and slots of their own width in the
tree column, where the 16/10 switch of two rows sets the width of all four slots. Neither is
drawn.

First design
~~~~~~~~~~~~

The first design (commit 4309677 and later, to b88fe2d) had low-Vt transmission gates
everywhere at a 2 um unit: array 4/8 um with p at l = 0.35 um, trees 5/10 um with p at
0.35 um in groups 0 to 2 and at 1 um in group 3 and the 2-bit tree. It measured 194.05 um x
257.43 um (50,042 um2) at a 7.16 um pitch, with 7,552 devices.

The decoder's rows start at the outer edge of the string's p-tap ring, so that the p-tap
strip of every row runs on from the ring. Row r of the string stands in the middle of array
row r. VSS is the only substrate tie: the ring, the row strips, the tree strips and the
predecoder's strip are one net.

String and taps
---------------

The string is rstring256's (doc/rstring256.rst). Each row of the string reaches its nine
taps through a met1 head, a met2 jumper over the unit and a met3 track to the west edge of
its array row, where the row's tap pins meet them. The end taps of a row are reached by both
rows that share them.

Guard ring
----------

A p-tap ring tied to VSS surrounds the string's 256 units and 152 dummies and holds the
substrate around them at VSS. Neither LVS nor the RC extraction sees the ring, so ``make check-guardring`` judges
it on the built layout of rstring256 and dac8 (checks/guardring.tcl, run in Magic). The check:

- counts the resistor bodies of the flattened layout and fails unless they equal the units
  and dummies of the schematic netlist;
- takes the p-tap diffusion and contacts within 5 um of the resistors, and fails where any
  of the four sides leaves part of the string's span uncovered;
- floods the space from the edge of that window, with a move across a corner allowed, and
  fails if the flood reaches a resistor, so two segments that meet only at a point leak;
- erases the contacts of every p-tap that the ring's own diffusion does not reach, because
  the substrate joins all p-taps, then extracts the flat cell with a label on the ring and
  fails unless the ring's node is VSS.

On the built dac8 the check reads 408 resistors (256 units, 152 dummies) inside a closed
ring of four sides, tied to VSS. dac8's Magic run of ``make check-guardring`` took 12 s of
CPU time and 16 s of wall time beside six simulations on 2026-12-24; most of it goes to the
flat extraction. The row strips of the decoder run on from the
ring's east side and belong to its diffusion. The tcltest cases in
tests/tcl/check_guardring.test cut a segment, cut across one side, cut a corner down to a
point, remove the ring's contacts (with and without a far tap that ties the substrate), move
the ring just in and out of the window, and give a wrong count, an empty cell, a missing
cell, layout or netlist. Each must fail.

The planted fault missing_guard_ring (tests/faults/missing_guard_ring.patch) builds dac8
with ``-ring none``. It is entered in ``signoff/dac8.toml`` as a fault whose command is
``make check-guardring``, which must print "no closed ptap ring around the resistors". Run
alone on a copy, the check found no p-tap on any side of the string, and the clean-clone CI
run of commit 23b72ac judged the fault caught (the command exited with 2 and printed the
phrase).

A cell that a recipe makes is created in memory and not loaded from disk. A load read the
.mag files of an earlier build, whose uses name the folders of the build that wrote them, so
a rebuild in a copy of the project, as signoff's fault runs make, could pick up the ring
cells of the original. The first fault run of missing_guard_ring passed for this reason.

Array rows
----------

The rows are the row cell's array stage (blocks/dacrow.tcl draws one with its string row).
Two things changed with dac8:

- The tap and the row line of every switch sit on its B strips, which are the two inner
  diffusion strips of a four-finger switch, and the chain node on the three A strips. On the
  first design the extracted source and drain areas showed it: 0.24 um2 on the tap side
  against 0.365 um2 on the chain side of an outer finger.
- E and O rise to met4 over a slot whose three met2 tracks are free, on a met3 track that is
  free there (O over slot 4 on track 3, E over slot 12 on track 2), and run east on met4 to
  the tree column.

Trees
-----

The tree column holds four slots a row, each slot as wide as the widest switch:

=====  ========================================================================
slot   switch
=====  ========================================================================
0      first level of E: E[r] to N1E, gate D3 or its complement
1      second level: N1E to N2E in even local rows, N1O to N2O in odd ones, D4
2      first level of O: O[r] to N1O, D3
3      third level in local rows 2, 3, 6, 7 (D5); 2-bit tree in rows 4 and 5 of
       each group (D6), and in rows 8, 9, 24 and 25 (D7) to REF0 and REF1
=====  ========================================================================

A first-level switch and the second-level switch beside it share their node through their
joined B bars. The other nodes run on met2 tracks over their slots, and the second-level
nodes cross to slot 3 on met3. The gate lines DL3 to DL7 and their complements run the full
height of the column, and the two copies of D3's lines are joined in row 0.

The switches of each level are those of the table in "Switches". A switch narrower than its
slot has its bars drawn on to any pad that lies past its end.

Predecoder
----------

The predecoder is one row of standard-Vt leaves of 2/4 um under the array rows, with a
channel of met3 tracks above it that carries every net to its leaves and to the vertical
lines of the rows and the tree column. It makes:

- B = D1, S = D1 xor D0, A = D2, and A0, A1, A2 as in the array table, with the complements
  of B, S and A;
- DL3 to DL7 and their complements, which feed both the decoder rows and the trees.

Each row's select is decoded from DL3 to DL7 in the row's own decoder row, beside the row.

Each output is driven by leaf inverters in parallel:

=============================  ================
lines                          driver n/p (um)
=============================  ================
S, NS                          8 / 16
B, NB                          6 / 12
DL3, NDL3, DL4, NDL4           4 / 8
DL5 to DL7 and complements     2 / 4
A, NA, A0, A1, A2              2 / 4
=============================  ================

The sizes come from the loads measured on the layout. ``make edges`` drives each line, from
the predecoder's own netlist, into the wiring capacitance that the rc extraction of dac8 gives
it and the gates that it drives in dac8, as kit devices of the same finger sizes with their
channels at mid-scale (benches/edges/predecoder_edges.sp). S carries 518 fF of wiring and 160
switch gates. At the first sizes (4/8 um for S and B, 2/4 um for the bit lines) S rose in
2.72 ns and DL3 in 3.41 ns at ss_lv, over the 2 ns that the design allows. With the sizes
above every edge is under 2 ns at every locked corner; the slowest is the rise of DL3 at
ss_lv in 1.67 ns, and S rises in 1.33 ns there.

The lumped load was compared once with a second simulation: the whole written dac8 netlist
in a transient at ss_lv, with every real gate on the lines and no wiring, against the edge
deck with its wiring removed. S rose in 0.794 ns against 0.781 ns and DL3 in 0.980 ns against
0.973 ns, so the lumped gates stand for the real ones within 2 %. The whole-netlist run took
22 minutes on one core, which is why the bench uses the lumped load. The bench multiplies
the kit's devices with ``m``, and ngspice applies it there: with ``m = 1`` on the gates of S
the same deck reads a rise of 0.03 ns.

Ports
-----

======  ==========  ======  ==================================================
port    direction   layer   place
======  ==========  ======  ==================================================
D0..D7  input       met2    bottom edge of the predecoder
REF0    output      met2    top of the tree column
REF1    output      met2    top of the tree column
VREFH   inout       met1    head of T256, top row of the string
VREFL   inout       met1    head of T0, bottom row of the string
VDD     inout       met2    top of the array's VDD line
VSS     inout       met2    top of the array's VSS line, and the ring
======  ==========  ======  ==================================================

Checks
------

- ``signoff run signoff/dac8.toml``: DRC, LVS (7,064 devices and 14 ports on the second
  design, 7,552 on the first), extraction and LEF pass, and so does the area row. The rows
  that are not met stand in signoff/pending. On the first design the rc extraction took 152
  to 225 s in three runs on a shared machine, and 183 s in the whole CI run under
  ``taskset -c 0,1``, and gave 13.6 pF and about 139,200 resistors of wiring.
- ``python3 -m measure.function build/netlist/dac8.spice dac8`` passes all 256 codes on the
  second design, whose group 0 switches with n-devices alone.
- ``python3 -m measure.function build/netlist/dac8.spice dac8`` walks the written netlist at
  switch level for every code: the predecoder and decoder-row logic settles from D0..D7, and
  REF0 must reach exactly T[k + D0] and REF1 exactly T[k | 1] through conducting switches. It
  passes all 256 codes. tests/test_dac8.py runs it on a fresh build and on a copy with the
  two gate lines of one first switch (row 5, T3) exchanged, which fails codes 42, 43, 46 and
  47 as it must.
- tests/tcl/tree.test checks the tree column alone (DRC, LVS, the switch counts and lengths)
  and the whole decoder's 700 switches.
