* dacrow select: row 0 selected, each local code, taps near VREFH and at mid-scale

xdut T0 T1 T2 T3 T4 T5 T6 T7 T8 E O B NB S NS D3 D4 D5 D6 D7 ND3 ND4
+ ND5 ND6 ND7 A NA A0 A1 A2 VDD VSS dacrow

vdd VDD 0 {vdd}
vss VSS 0 0
vlow T0 0 1.55625
vhigh T8 0 1.6
iload_e E 0 0
iload_o O 0 0

* row 0: D3..D7 low
vd3 D3 0 0
vnd3 ND3 0 {vdd}
vd4 D4 0 0
vnd4 ND4 0 {vdd}
vd5 D5 0 0
vnd5 ND5 0 {vdd}
vd6 D6 0 0
vnd6 ND6 0 {vdd}
vd7 D7 0 0
vnd7 ND7 0 {vdd}

* code lines, set for each local code below
vb B 0 0
vnb NB 0 0
vs S 0 0
vns NS 0 0
va A 0 0
vna NA 0 0
va0 A0 0 0
va1 A1 0 0
va2 A2 0 0

.control
* an operating point first, so that the vector vdd holds the supply for the alters
op

* TAPS NEAR VREFH: error of E and O against their taps
* code 0: E = T0, O = T1
alter vb dc = 0
alter vnb dc = {vdd}
alter vs dc = 0
alter vns dc = {vdd}
alter va dc = 0
alter vna dc = {vdd}
alter va0 dc = {vdd}
alter va1 dc = 0
alter va2 dc = 0
op
let error = abs(v(E) - v(T0)) / (1.4 / 256)
echo "select_error_lsb = $&error"
let error = abs(v(O) - v(T1)) / (1.4 / 256)
echo "select_error_lsb = $&error"
* code 1: E = T2, O = T1
alter vb dc = 0
alter vnb dc = {vdd}
alter vs dc = {vdd}
alter vns dc = 0
alter va dc = 0
alter vna dc = {vdd}
alter va0 dc = {vdd}
alter va1 dc = 0
alter va2 dc = 0
op
let error = abs(v(E) - v(T2)) / (1.4 / 256)
echo "select_error_lsb = $&error"
let error = abs(v(O) - v(T1)) / (1.4 / 256)
echo "select_error_lsb = $&error"
* code 2: E = T2, O = T3
alter vb dc = {vdd}
alter vnb dc = 0
alter vs dc = {vdd}
alter vns dc = 0
alter va dc = 0
alter vna dc = {vdd}
alter va0 dc = {vdd}
alter va1 dc = 0
alter va2 dc = 0
op
let error = abs(v(E) - v(T2)) / (1.4 / 256)
echo "select_error_lsb = $&error"
let error = abs(v(O) - v(T3)) / (1.4 / 256)
echo "select_error_lsb = $&error"
* code 3: E = T4, O = T3
alter vb dc = {vdd}
alter vnb dc = 0
alter vs dc = 0
alter vns dc = {vdd}
alter va dc = 0
alter vna dc = {vdd}
alter va0 dc = 0
alter va1 dc = {vdd}
alter va2 dc = 0
op
let error = abs(v(E) - v(T4)) / (1.4 / 256)
echo "select_error_lsb = $&error"
let error = abs(v(O) - v(T3)) / (1.4 / 256)
echo "select_error_lsb = $&error"
* code 4: E = T4, O = T5
alter vb dc = 0
alter vnb dc = {vdd}
alter vs dc = 0
alter vns dc = {vdd}
alter va dc = {vdd}
alter vna dc = 0
alter va0 dc = 0
alter va1 dc = {vdd}
alter va2 dc = 0
op
let error = abs(v(E) - v(T4)) / (1.4 / 256)
echo "select_error_lsb = $&error"
let error = abs(v(O) - v(T5)) / (1.4 / 256)
echo "select_error_lsb = $&error"
* code 5: E = T6, O = T5
alter vb dc = 0
alter vnb dc = {vdd}
alter vs dc = {vdd}
alter vns dc = 0
alter va dc = {vdd}
alter vna dc = 0
alter va0 dc = 0
alter va1 dc = {vdd}
alter va2 dc = 0
op
let error = abs(v(E) - v(T6)) / (1.4 / 256)
echo "select_error_lsb = $&error"
let error = abs(v(O) - v(T5)) / (1.4 / 256)
echo "select_error_lsb = $&error"
* code 6: E = T6, O = T7
alter vb dc = {vdd}
alter vnb dc = 0
alter vs dc = {vdd}
alter vns dc = 0
alter va dc = {vdd}
alter vna dc = 0
alter va0 dc = 0
alter va1 dc = {vdd}
alter va2 dc = 0
op
let error = abs(v(E) - v(T6)) / (1.4 / 256)
echo "select_error_lsb = $&error"
let error = abs(v(O) - v(T7)) / (1.4 / 256)
echo "select_error_lsb = $&error"
* code 7: E = T8, O = T7
alter vb dc = {vdd}
alter vnb dc = 0
alter vs dc = 0
alter vns dc = {vdd}
alter va dc = {vdd}
alter vna dc = 0
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = {vdd}
op
let error = abs(v(E) - v(T8)) / (1.4 / 256)
echo "select_error_lsb = $&error"
let error = abs(v(O) - v(T7)) / (1.4 / 256)
echo "select_error_lsb = $&error"

* MID-SCALE: resistance of each chain with 1 uA drawn from E and from O
alter vlow dc = 0.878125
alter vhigh dc = 0.921875
alter iload_e dc = 1u
alter iload_o dc = 1u
* code 0: E = T0, O = T1
alter vb dc = 0
alter vnb dc = {vdd}
alter vs dc = 0
alter vns dc = {vdd}
alter va dc = 0
alter vna dc = {vdd}
alter va0 dc = {vdd}
alter va1 dc = 0
alter va2 dc = 0
op
let chain = (v(T0) - v(E)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
let chain = (v(T1) - v(O)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
* code 1: E = T2, O = T1
alter vb dc = 0
alter vnb dc = {vdd}
alter vs dc = {vdd}
alter vns dc = 0
alter va dc = 0
alter vna dc = {vdd}
alter va0 dc = {vdd}
alter va1 dc = 0
alter va2 dc = 0
op
let chain = (v(T2) - v(E)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
let chain = (v(T1) - v(O)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
* code 2: E = T2, O = T3
alter vb dc = {vdd}
alter vnb dc = 0
alter vs dc = {vdd}
alter vns dc = 0
alter va dc = 0
alter vna dc = {vdd}
alter va0 dc = {vdd}
alter va1 dc = 0
alter va2 dc = 0
op
let chain = (v(T2) - v(E)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
let chain = (v(T3) - v(O)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
* code 3: E = T4, O = T3
alter vb dc = {vdd}
alter vnb dc = 0
alter vs dc = 0
alter vns dc = {vdd}
alter va dc = 0
alter vna dc = {vdd}
alter va0 dc = 0
alter va1 dc = {vdd}
alter va2 dc = 0
op
let chain = (v(T4) - v(E)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
let chain = (v(T3) - v(O)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
* code 4: E = T4, O = T5
alter vb dc = 0
alter vnb dc = {vdd}
alter vs dc = 0
alter vns dc = {vdd}
alter va dc = {vdd}
alter vna dc = 0
alter va0 dc = 0
alter va1 dc = {vdd}
alter va2 dc = 0
op
let chain = (v(T4) - v(E)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
let chain = (v(T5) - v(O)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
* code 5: E = T6, O = T5
alter vb dc = 0
alter vnb dc = {vdd}
alter vs dc = {vdd}
alter vns dc = 0
alter va dc = {vdd}
alter vna dc = 0
alter va0 dc = 0
alter va1 dc = {vdd}
alter va2 dc = 0
op
let chain = (v(T6) - v(E)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
let chain = (v(T5) - v(O)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
* code 6: E = T6, O = T7
alter vb dc = {vdd}
alter vnb dc = 0
alter vs dc = {vdd}
alter vns dc = 0
alter va dc = {vdd}
alter vna dc = 0
alter va0 dc = 0
alter va1 dc = {vdd}
alter va2 dc = 0
op
let chain = (v(T6) - v(E)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
let chain = (v(T7) - v(O)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
* code 7: E = T8, O = T7
alter vb dc = {vdd}
alter vnb dc = 0
alter vs dc = 0
alter vns dc = {vdd}
alter va dc = {vdd}
alter vna dc = 0
alter va0 dc = 0
alter va1 dc = 0
alter va2 dc = {vdd}
op
let chain = (v(T8) - v(E)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"
let chain = (v(T7) - v(O)) / 1e-6 / 1e3
echo "chain_kohm = $&chain"

.endc
.end
