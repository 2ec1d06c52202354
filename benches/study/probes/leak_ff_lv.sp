* Decoder study probe: off-leakage of one low-Vt p-device at four lengths, each at
* W/L = 10, source at T255 (1.594 V), drain 0.29 V below, gate and well at VDD, ff_lv.
* Run in a study folder, which holds corners.lib: ngspice -b leak_ff_lv.sp
.lib corners.lib ff_lv
.temp 85
vb b 0 1.62
vs s 0 1.594
vd d 0 1.3
vg g 0 1.62
x1 d g s b sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35
x2 d g s b sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
x3 d g s b sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.75
x4 d g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=1
.control
op
let a = abs(@m.x1.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let b = abs(@m.x2.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let c = abs(@m.x3.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
let d = abs(@m.x4.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e9
echo "leak_na l0.35 $&a l0.5 $&b l0.75 $&c l1 $&d"
.endc
.end
