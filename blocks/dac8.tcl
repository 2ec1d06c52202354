aca::rstring -name dac8_string -units 256 -device res_high_po_5p73 -length 2 -dummies 2 -ring ptap
aca::decoder -name dac8_decoder -array 3 -tree 3 -tree 2 -wn 4 -wp 8 -lp 0.35 -length 2
aca::dac -name dac8 -string dac8_string -decoder dac8_decoder
aca::write_gds dac8
aca::write_lef dac8
