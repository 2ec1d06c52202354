aca::rstring -name rstring256 -units 256 -device res_high_po_5p73 -length 2 -dummies 2 -ring ptap
aca::write_gds rstring256
