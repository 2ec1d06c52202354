* reader_rc: a two-pole RC chain driven by a staircase; tests/test_rawfile.py runs it

vin in 0 pwl(0 0.2 10n 0.2 10.2n 1.0 60n 1.0 60.2n 0.6 110n 0.6 110.2n 1.5)
r1 in mid 10k
c1 mid 0 0.5p
r2 mid out 20k
c2 out 0 0.25p

.control
tran 0.5n 160n
set filetype = ascii
write reader_rc.raw v(in) v(mid) v(out) i(vin)
set filetype = binary
write reader_rc_binary.raw v(in) v(mid) v(out) i(vin)
.endc
.end
