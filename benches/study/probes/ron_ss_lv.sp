* Decoder study probe: on-resistance of one low-Vt n-device (10/0.15 um) and of low-Vt
* p-devices of 10 um at l = 0.35 and 1 um, gate fully on, 1 mV across, at T127 (0.894 V)
* and at T192 (1.245 V), ss_lv. Run in a study folder: ngspice -b ron_ss_lv.sp
.lib corners.lib ss_lv
.temp -40
vb b 0 1.62
vg g 0 1.62
vs s 0 0.894
vd d 0 0.895
x1 d g s 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
x2 d 0 s b sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
x3 d 0 s b sky130_fd_pr__pfet_01v8_lvt w=10 l=1
.control
op
let n = 1e-6 / abs(@m.x1.msky130_fd_pr__nfet_01v8_lvt[id])
let p35 = 1e-6 / abs(@m.x2.msky130_fd_pr__pfet_01v8_lvt[id])
let p1 = 1e-6 / abs(@m.x3.msky130_fd_pr__pfet_01v8_lvt[id])
echo "ron_kohm at 0.894 n $&n p0.35 $&p35 p1 $&p1"
alter vs dc=1.245
alter vd dc=1.246
op
let n = 1e-6 / abs(@m.x1.msky130_fd_pr__nfet_01v8_lvt[id])
let p35 = 1e-6 / abs(@m.x2.msky130_fd_pr__pfet_01v8_lvt[id])
let p1 = 1e-6 / abs(@m.x3.msky130_fd_pr__pfet_01v8_lvt[id])
echo "ron_kohm at 1.245 n $&n p0.35 $&p35 p1 $&p1"
.endc
.end
