* settle_rc: one 10 ns RC pole driven through three code changes on a data input

vdata d 0 pwl(0 0 10n 0 10.1n 1.8 110n 1.8 110.1n 0 210n 0 210.1n 1.8)
vsrc src 0 pwl(0 0.2 10n 0.2 10.1n 1.0 110n 1.0 110.1n 0.6 210n 0.6 210.1n 1.5)
r1 src out 10k
c1 out 0 1p ic=0.2

.control
tran 10p 310n 0 10p uic
set filetype = binary
write settle_rc.raw v(d) v(out)
.endc
.end
