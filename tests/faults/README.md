Planted-fault patches, each applied by signoff to a copy of the project and rebuilt there.

| patch | what it plants | entered as | must fail |
|---|---|---|---|
| half_length_unit.patch | unit XR100 of the string at half the unit length, layout and netlist | fault half_length_unit of signoff/rstring256.toml | the string's dnl row |
| half_length_unit.patch | the same | fault half_length_unit of signoff/dac8_dc.toml | dac8's dnl row |
| open_select.patch | row 24's A2GB line cut in the layout | fault open_select_lvs of signoff/dac8.toml | lvs |
| open_select.patch | the same | fault open_select_inl of signoff/dac8_dc.toml | dac8's inl row |
| tree_eighth_width.patch | every tree switch at one eighth of its width, layout and netlist | fault tree_eighth_width of signoff/dac8.toml | dac8's settling row |
| missing_guard_ring.patch | dac8 built with no p-tap ring around its string | fault missing_guard_ring of signoff/dac8.toml | make check-guardring |

The two entries of signoff/dac8_dc.toml go with the dc bench, which runs outside CI
(doc/dac8_dc.rst). Each was read failing its row at all five corners before it was entered.

The patches were rebased on the second decoder design (commit f730f1d) and checked there by
drc, lvs and make check-guardring. The clean-clone CI run of commit 5b87b4d read the dc faults
at the five corners on the short form: half_length_unit at a DNL of 0.263 to 0.349 LSB
against 0.25, open_select_inl at an INL of 4.1 to 4.3 LSB. tree_eighth_width read the 300 ns
lower bound at four corners and 194.6 ns at ff_hv on the short form, and 8 of 33 steps over
500 ns at ss_lv on the full form.

tree_eighth_width draws each narrow switch in the slot of the full-width one and carries its
pin bars on to the ends of the full switch's bars, so that the tree's met2 tracks still land on
them. The patched dac8 is LVS and DRC clean (`signoff run signoff/dac8.toml --only drc,lvs` on
a patched copy).

missing_guard_ring leaves the string without its ring, and aca::dac then sets the decoder's
rows against the string's east edge, so the patched dac8 is not DRC clean either: poly.9,
poly.5 and li.3 where the decoder's rows meet the string. It is LVS clean. The fault is
judged on make check-guardring alone.
