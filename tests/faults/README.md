Planted-fault patches, each applied by signoff to a copy of the project and rebuilt there.

| patch | what it plants | entered as | must fail |
|---|---|---|---|
| half_length_unit.patch | unit XR100 of the string at half the unit length, layout and netlist | fault half_length_unit of signoff/rstring256.toml | the string's dnl row |
| open_select.patch | row 24's A2GB line cut in the layout | fault open_select_lvs of signoff/dac8.toml | lvs |

dac8's own dnl and inl rows would catch the same two patches through the dc bench, which runs
outside CI (doc/dac8_dc.rst), so those two entries are not made yet.
