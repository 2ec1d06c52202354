* dac8 predecoder: edges of every line into its measured load
* Each line carries the wiring capacitance that Magic's rc extraction of dac8 gives it and the
* gates it drives in dac8, as kit devices at their finger sizes with their channels at
* mid-scale. The corner and supply come from the lines that make edges puts in front.

.include dac8_decoder_pre.spice
.param vmid=0.9

vdd VDD 0 {vsup}
vmid MID 0 {vmid}
xpre D0 D1 D2 D3 D4 D5 D6 D7 B NB S NS A NA A0 A1 A2 DL3 DL4 DL5 DL6 DL7 NDL3 NDL4 NDL5
+ NDL6 NDL7 VDD 0 dac8_decoder_pre

* D0 alone toggles S and NS; D1..D7 together toggle the rest
vd0 D0 0 pulse(0 {vsup} 5n 0.2n 0.2n 20n 200n)
vd1 D1 0 pulse(0 {vsup} 45n 0.2n 0.2n 20n 200n)
vd2 D2 0 pulse(0 {vsup} 45n 0.2n 0.2n 20n 200n)
vd3 D3 0 pulse(0 {vsup} 45n 0.2n 0.2n 20n 200n)
vd4 D4 0 pulse(0 {vsup} 45n 0.2n 0.2n 20n 200n)
vd5 D5 0 pulse(0 {vsup} 45n 0.2n 0.2n 20n 200n)
vd6 D6 0 pulse(0 {vsup} 45n 0.2n 0.2n 20n 200n)
vd7 D7 0 pulse(0 {vsup} 45n 0.2n 0.2n 20n 200n)

* WIRING
* fF on each line in signoff's rc extraction of dac8, from
* python3 -m measure.wiring build/signoff/dac8/netlists/dac8.spice xdec_b xdec_nb ...
cw_b B 0 446f
cw_nb NB 0 499f
cw_s S 0 515f
cw_ns NS 0 554f
cw_a A 0 60f
cw_na NA 0 59f
cw_a0 A0 0 57f
cw_a1 A1 0 52f
cw_a2 A2 0 48f
cw_dl3 DL3 0 325f
cw_ndl3 NDL3 0 318f
cw_dl4 DL4 0 206f
cw_ndl4 NDL4 0 217f
cw_dl5 DL5 0 171f
cw_ndl5 NDL5 0 169f
cw_dl6 DL6 0 159f
cw_ndl6 NDL6 0 175f
cw_dl7 DL7 0 160f
cw_ndl7 NDL7 0 154f

* GATES
* array switches: fingers of n w = 1 and p w = 2, four a switch
xgn_b MID B MID 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=256
xgp_b MID B MID VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=256
xgn_nb MID NB MID 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=256
xgp_nb MID NB MID VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=256
xgn_s MID S MID 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=256
xgp_s MID S MID VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=384
xgn_ns MID NS MID 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=384
xgp_ns MID NS MID VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=256

* decoder-row gate inputs, standard Vt: 32 on each array line, 16 on each bit line
xln_a 0 A 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32
xlp_a VDD A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=32
xln_na 0 NA 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32
xlp_na VDD NA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=32
xln_a0 0 A0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32
xlp_a0 VDD A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=32
xln_a1 0 A1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32
xlp_a1 VDD A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=32
xln_a2 0 A2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32
xlp_a2 VDD A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=32
.subckt bitload L VDD MID n_tree=1 p_short=1 p_long=1
xln 0 L 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16
xlp VDD L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=16
xtn MID L MID 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 m={n_tree}
xts MID L MID VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 m={p_short}
xtl MID L MID VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 m={p_long}
.ends bitload
.subckt longload L VDD MID n_tree=1 p_long=1
xln 0 L 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16
xlp VDD L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=16
xtn MID L MID 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 m={n_tree}
xtl MID L MID VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 m={p_long}
.ends longload

* tree switches: fingers of n w = 1.25 and p w = 2.5, four a switch; l = 1 in the top group
* and the 2-bit tree
xdl3 DL3 VDD MID bitload n_tree=128 p_short=96 p_long=32
xndl3 NDL3 VDD MID bitload n_tree=128 p_short=96 p_long=32
xdl4 DL4 VDD MID bitload n_tree=64 p_short=48 p_long=16
xndl4 NDL4 VDD MID bitload n_tree=64 p_short=48 p_long=16
xdl5 DL5 VDD MID bitload n_tree=32 p_short=24 p_long=8
xndl5 NDL5 VDD MID bitload n_tree=32 p_short=24 p_long=8
xdl6 DL6 VDD MID longload n_tree=16 p_long=16
xndl6 NDL6 VDD MID longload n_tree=16 p_long=16
xdl7 DL7 VDD MID longload n_tree=8 p_long=8
xndl7 NDL7 VDD MID longload n_tree=8 p_long=8

* EDGES
* 10 to 90 % of the supply, each line's first rise and first fall
.tran 0.01n 85n
.meas tran rise_b trig v(b) val='0.1*vsup' rise=1 targ v(b) val='0.9*vsup' rise=1
.meas tran fall_b trig v(b) val='0.9*vsup' fall=1 targ v(b) val='0.1*vsup' fall=1
.meas tran rise_nb trig v(nb) val='0.1*vsup' rise=1 targ v(nb) val='0.9*vsup' rise=1
.meas tran fall_nb trig v(nb) val='0.9*vsup' fall=1 targ v(nb) val='0.1*vsup' fall=1
.meas tran rise_s trig v(s) val='0.1*vsup' rise=1 targ v(s) val='0.9*vsup' rise=1
.meas tran fall_s trig v(s) val='0.9*vsup' fall=1 targ v(s) val='0.1*vsup' fall=1
.meas tran rise_ns trig v(ns) val='0.1*vsup' rise=1 targ v(ns) val='0.9*vsup' rise=1
.meas tran fall_ns trig v(ns) val='0.9*vsup' fall=1 targ v(ns) val='0.1*vsup' fall=1
.meas tran rise_a trig v(a) val='0.1*vsup' rise=1 targ v(a) val='0.9*vsup' rise=1
.meas tran fall_a trig v(a) val='0.9*vsup' fall=1 targ v(a) val='0.1*vsup' fall=1
.meas tran rise_na trig v(na) val='0.1*vsup' rise=1 targ v(na) val='0.9*vsup' rise=1
.meas tran fall_na trig v(na) val='0.9*vsup' fall=1 targ v(na) val='0.1*vsup' fall=1
.meas tran rise_a0 trig v(a0) val='0.1*vsup' rise=1 targ v(a0) val='0.9*vsup' rise=1
.meas tran fall_a0 trig v(a0) val='0.9*vsup' fall=1 targ v(a0) val='0.1*vsup' fall=1
.meas tran rise_a1 trig v(a1) val='0.1*vsup' rise=1 targ v(a1) val='0.9*vsup' rise=1
.meas tran fall_a1 trig v(a1) val='0.9*vsup' fall=1 targ v(a1) val='0.1*vsup' fall=1
.meas tran rise_dl3 trig v(dl3) val='0.1*vsup' rise=1 targ v(dl3) val='0.9*vsup' rise=1
.meas tran fall_dl3 trig v(dl3) val='0.9*vsup' fall=1 targ v(dl3) val='0.1*vsup' fall=1
.meas tran rise_ndl3 trig v(ndl3) val='0.1*vsup' rise=1 targ v(ndl3) val='0.9*vsup' rise=1
.meas tran fall_ndl3 trig v(ndl3) val='0.9*vsup' fall=1 targ v(ndl3) val='0.1*vsup' fall=1
.meas tran rise_dl4 trig v(dl4) val='0.1*vsup' rise=1 targ v(dl4) val='0.9*vsup' rise=1
.meas tran fall_dl4 trig v(dl4) val='0.9*vsup' fall=1 targ v(dl4) val='0.1*vsup' fall=1
.meas tran rise_ndl4 trig v(ndl4) val='0.1*vsup' rise=1 targ v(ndl4) val='0.9*vsup' rise=1
.meas tran fall_ndl4 trig v(ndl4) val='0.9*vsup' fall=1 targ v(ndl4) val='0.1*vsup' fall=1
.meas tran rise_dl5 trig v(dl5) val='0.1*vsup' rise=1 targ v(dl5) val='0.9*vsup' rise=1
.meas tran fall_dl5 trig v(dl5) val='0.9*vsup' fall=1 targ v(dl5) val='0.1*vsup' fall=1
.meas tran rise_ndl5 trig v(ndl5) val='0.1*vsup' rise=1 targ v(ndl5) val='0.9*vsup' rise=1
.meas tran fall_ndl5 trig v(ndl5) val='0.9*vsup' fall=1 targ v(ndl5) val='0.1*vsup' fall=1
.meas tran rise_dl6 trig v(dl6) val='0.1*vsup' rise=1 targ v(dl6) val='0.9*vsup' rise=1
.meas tran fall_dl6 trig v(dl6) val='0.9*vsup' fall=1 targ v(dl6) val='0.1*vsup' fall=1
.meas tran rise_ndl6 trig v(ndl6) val='0.1*vsup' rise=1 targ v(ndl6) val='0.9*vsup' rise=1
.meas tran fall_ndl6 trig v(ndl6) val='0.9*vsup' fall=1 targ v(ndl6) val='0.1*vsup' fall=1
.meas tran rise_dl7 trig v(dl7) val='0.1*vsup' rise=1 targ v(dl7) val='0.9*vsup' rise=1
.meas tran fall_dl7 trig v(dl7) val='0.9*vsup' fall=1 targ v(dl7) val='0.1*vsup' fall=1
.meas tran rise_ndl7 trig v(ndl7) val='0.1*vsup' rise=1 targ v(ndl7) val='0.9*vsup' rise=1
.meas tran fall_ndl7 trig v(ndl7) val='0.9*vsup' fall=1 targ v(ndl7) val='0.1*vsup' fall=1
.end
