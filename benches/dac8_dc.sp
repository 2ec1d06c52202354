* dac8 dc: all 256 codes in one sweep of a code source, REF0 and REF1 read at each code
* Behavioural sources turn the code into D0..D7 at VDD level, so that the kit's subcircuits
* are expanded once a run and each code starts from the solution of the one before.
* measure.dac8_dc reads dc.raw and prints inl_lsb, dnl_lsb, monotonic and model_error_lsb.

xdut D0 D1 D2 D3 D4 D5 D6 D7 REF0 REF1 VREFH VREFL VDD VSS dac8

vdd VDD 0 {vdd}
vss VSS 0 0
vrefh VREFH 0 1.6
vrefl VREFL 0 0.2
cref0 REF0 0 0.5p
cref1 REF1 0 0.5p

* CODE
* bit i of the code is floor(c / 2^i) - 2 floor(c / 2^(i+1)); half a code of offset keeps
* floor() away from its steps
vcode CODE 0 0
bd0 D0 0 v = {vdd} * (floor((v(CODE) + 0.5) / 1) - 2 * floor((v(CODE) + 0.5) / 2))
bd1 D1 0 v = {vdd} * (floor((v(CODE) + 0.5) / 2) - 2 * floor((v(CODE) + 0.5) / 4))
bd2 D2 0 v = {vdd} * (floor((v(CODE) + 0.5) / 4) - 2 * floor((v(CODE) + 0.5) / 8))
bd3 D3 0 v = {vdd} * (floor((v(CODE) + 0.5) / 8) - 2 * floor((v(CODE) + 0.5) / 16))
bd4 D4 0 v = {vdd} * (floor((v(CODE) + 0.5) / 16) - 2 * floor((v(CODE) + 0.5) / 32))
bd5 D5 0 v = {vdd} * (floor((v(CODE) + 0.5) / 32) - 2 * floor((v(CODE) + 0.5) / 64))
bd6 D6 0 v = {vdd} * (floor((v(CODE) + 0.5) / 64) - 2 * floor((v(CODE) + 0.5) / 128))
bd7 D7 0 v = {vdd} * (floor((v(CODE) + 0.5) / 128) - 2 * floor((v(CODE) + 0.5) / 256))

.control
save v(CODE) v(REF0) v(REF1) v(D0) v(D7) i(vrefh)
dc vcode 0 255 1
* the run's cost: Newton iterations and analysis time
rusage totiter time
let string = -i(vrefh) * 1e6
let string_ua = vecmax(string)
echo "string_ua = $&string_ua"
set filetype = binary
write dc.raw v(CODE) v(REF0) v(REF1) v(D0) v(D7) i(vrefh)
.endc
.end
