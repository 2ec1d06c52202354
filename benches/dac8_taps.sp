* dac8 taps: the string's 257 taps at one operating point, for mismatch samples
* REF0 and REF1 draw no current at dc, so each code's outputs are its two taps and this one
* operating point stands for the dc bench's sweep (doc/dac8_mc.rst). Code 0 is held.

xdut D0 D1 D2 D3 D4 D5 D6 D7 REF0 REF1 VREFH VREFL VDD VSS dac8

vdd VDD 0 {vdd}
vss VSS 0 0
vrefh VREFH 0 1.6
vrefl VREFL 0 0.2
cref0 REF0 0 0.5p
cref1 REF1 0 0.5p
vd0 D0 0 0
vd1 D1 0 0
vd2 D2 0 0
vd3 D3 0 0
vd4 D4 0 0
vd5 D5 0 0
vd6 D6 0 0
vd7 D7 0 0

.control
op
rusage totiter time
set filetype = binary
write taps.raw
.endc
.end
