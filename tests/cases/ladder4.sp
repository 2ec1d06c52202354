* ladder4: taps of a 1k 1k 3k 3k string held at 0.2 V and 1.6 V

r1 T0 T1 1k
r2 T1 T2 1k
r3 T2 T3 3k
r4 T3 T4 3k

vlow T0 0 0.2
vhigh T4 0 1.6

.control
op
set filetype = ascii
write ladder4.raw all
.endc
.end
