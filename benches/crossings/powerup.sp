* dac8 power-up: VREFH and VREFL up before VDD
* VREFL and VREFH rise to 0.2 V and 1.6 V over the first microsecond. The supply is off until
* 5 us, where an off supply is 10 kohm to ground, then ramps to {vdd} by 6 us through the same
* 10 kohm. D0..D7 are tied to VDD, code 255, which selects the highest taps. The p+ of the
* switches on the high taps forward-biases into their n-wells and pulls VDD up; the figures
* are VREFH's current and VDD while the supply is off, its peak, and VREFH's current once
* VDD is up ("acatap architecture", section "Power sequencing").

xdut D0 D1 D2 D3 D4 D5 D6 D7 REF0 REF1 VREFH VREFL VDD VSS dac8

vss VSS 0 0
vrefl VREFL 0 pwl(0 0 1u 0.2)
vrefh VREFH 0 pwl(0 0 1u 1.6)
cref0 REF0 0 0.5p
cref1 REF1 0 0.5p
vsupply SUPPLY 0 pwl(0 0 5u 0 6u {vdd})
rsupply SUPPLY VDD 10k
vd0 D0 VDD 0
vd1 D1 VDD 0
vd2 D2 VDD 0
vd3 D3 VDD 0
vd4 D4 VDD 0
vd5 D5 VDD 0
vd6 D6 VDD 0
vd7 D7 VDD 0

.control
tran 10n 8u
rusage totiter time
meas tran vrefh_before avg i(vrefh) from=3u to=4.8u
meas tran vrefh_peak min i(vrefh) from=1u to=4.9u
meas tran vdd_before avg v(VDD) from=3u to=4.8u
meas tran vrefh_after avg i(vrefh) from=7u to=8u
meas tran vdd_after avg v(VDD) from=7u to=8u
let vrefh_ua_before = -vrefh_before * 1e6
let vrefh_ua_peak = -vrefh_peak * 1e6
let vrefh_ua_after = -vrefh_after * 1e6
echo "vrefh_ua_before = $&vrefh_ua_before"
echo "vrefh_ua_peak = $&vrefh_ua_peak"
echo "vdd_before_v = $&vdd_before"
echo "vrefh_ua_after = $&vrefh_ua_after"
echo "vdd_after_v = $&vdd_after"
.endc
.end
