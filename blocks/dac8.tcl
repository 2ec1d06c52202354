# Switches of the decoder by stage and group of eight rows, as {wn wp lp} in um; a width
# of 0 leaves that device out (doc/decoder_study.rst, "Second decoder design", attempt E).
# array and array2 are the tap-side and row-line switches of each chain; tree3, tree4 and
# tree5 the 3-bit tree's levels; root6 the 2-bit tree's first level, by the group it
# passes; root7 its last level, lower half first.
set switches {
    array  {{4 0 0.35} {4 8 0.35} {4 8 0.35} {4 8 1}}
    array2 {{4 0 0.35} {4 8 0.35} {4 8 0.35} {4 8 1}}
    tree3  {{5 0 0.35} {5 10 0.35} {5 10 0.35} {5 10 1}}
    tree4  {{5 0 0.35} {5 10 0.35} {5 10 0.35} {5 10 1}}
    tree5  {{5 0 0.35} {5 10 0.35} {5 10 0.35} {5 10 1}}
    root6  {{5 0 0.35} {5 10 0.35} {8 10 1} {5 10 1}}
    root7  {{16 10 1} {8 10 1}}
}

aca::rstring -name dac8_string -units 256 -device res_high_po_5p73 -length 1.5 -gap 1.38 -dummies 2 -ring ptap
aca::decoder -name dac8_decoder -array 3 -tree 3 -tree 2 -design $switches -length 1.5
aca::dac -name dac8 -string dac8_string -decoder dac8_decoder
aca::write_gds dac8
aca::write_lef dac8
