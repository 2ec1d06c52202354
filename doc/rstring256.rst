rstring256: the dac8 resistor string
====================================

rstring256 is the resistor string of dac8 on its own: 256 units of
``sky130_fd_pr__res_high_po_5p73`` at l = 2 um between T0 (VREFL, 0.2 V) and T256 (VREFH,
1.6 V), with all 257 taps labelled on met1. It is built by ``blocks/rstring256.tcl``::

    aca::rstring -name rstring256 -units 256 -device res_high_po_5p73 -length 2 -dummies 2 -ring ptap

Layout
------

The unit is painted by ``aca::leaf::unitres`` as a ppres body between two 2.16 um xpc heads,
with mcon and met1 over each head. Magic extracts l as the painted body plus 0.16 um, so the
body of an l = 2 um unit is painted 1.84 um long and the unit is 6.16 um tall.

The units stand side by side at a 6.60 um pitch in 32 rows of 8, at a 7.16 um row pitch. Row r
holds taps T[8r] to T[8r+8]. It runs left to right when r is even and right to left when r is
odd. Within a row the even local taps lie on the bottom heads and the odd ones on the top
heads, and met1 straps join the heads of neighbouring units. Both ends of a row therefore lie
on its bottom edge, and the shared end tap reaches the next row through a 0.5 um met2 link over
the last unit.

Each row has 2 dummy units at each end, and a dummy row lies above and below the array, 152
dummies in all. Their heads are tied to VSS by met1 over the dummies, which joins a 0.8 um p+
tap ring (``aca::guardring -type ptap``) 0.48 um outside the resistors. VSS is the only
substrate tie, and every resistor body terminal is on it.

=====================  ==========================
bounding box           80.9 um x 245.0 um
area (signoff)         19,900 um2
units                  256 active, 152 dummies
=====================  ==========================

Taps bench
----------

``benches/taps.sp`` holds T0 at 0.2 V and T256 at 1.6 V and solves one operating point on the
extracted netlist. It prints the current drawn from T256 as ``string_ua`` and writes every tap
voltage, from which ``measure/taps.py`` prints the terminal-based INL and the DNL in LSB of
(V(T256) - V(T0)) / 256. signoff runs it at the five locked corners and on 40 mismatch samples
at tt.

The signoff configuration extracts with ``parasitics = "rc"``. Magic's resistance extraction
can fail on a cell with no MOS, but it ran cleanly on this one, and it adds the straps, links
and contacts to each unit.

Figures from ``signoff run signoff/rstring256.toml`` on 2026-12-22 (build/signoff/rstring256/spec/table.md):

================================  ========  ==================  ==================
row                               limit     worst               range
================================  ========  ==================  ==================
string current                    50 uA     34.01 uA (ff_hv)    24.95 to 34.01 uA
INL, corners                      0.5 LSB   0.028 LSB (ff_hv)   0.021 to 0.028
DNL, corners                      0.25 LSB  0.025 LSB (ff_hv)   0.018 to 0.025
INL, 40 samples at tt             0.5 LSB   0.232 LSB           0.066 to 0.232
DNL, 40 samples at tt             0.25 LSB  0.049 LSB           0.030 to 0.049
DNL against 0.1 LSB (stretch)     0.1 LSB   0.025 LSB (ff_hv)
================================  ========  ==================  ==================

These rows are the project's own and mirror dac8's. They judge the string alone, read at its
taps, so they leave out the decoder.

Hand check of the unit resistance
---------------------------------

The kit models the high-resistance poly as a head and a body (sky130 combined library,
``sky130_fd_pr__res_high_po``). At tt the poly CD offset is zero, so the effective width is
5.73 - 0.001 = 5.729 um, and

- body: 325 ohm/sq x (2 + 0.247) um / 5.729 um = 127.47 ohm at 30 C, and with
  tc1 = 0.514e-3 /K it is 127.27 ohm at 27 C;
- head: 345.83 ohm / (5.729 + 0.156) = 58.77 ohm, with no temperature coefficient;
- unit: 186.04 ohm.

A single kit unit at tt and 27 C in ngspice, with 5.47 mV (1 LSB) across it and again with
1 V, reads 186.04 ohm both times. The tt run of the taps bench above draws 28.82 uA, so the
extracted string is 1.4 V / 28.82 uA = 48.58 kohm, or 189.75 ohm a unit. The 3.7 ohm a unit
(2 %) above the kit model is the wiring that the rc extraction adds. With ``parasitics = "c"``
in the same configuration the tt current was 29.395 uA, which gives 186.04 ohm a unit and
matches the hand figure to 0.01 ohm.

The string current at the other corners follows the resistor corner: 26.0 uA at ss_lv (res
high, -40 C), 25.0 uA at ss_hv (res high, 85 C), 32.6 uA at ff_lv and 34.0 uA at ff_hv (res low).
