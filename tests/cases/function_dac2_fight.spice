* dac2, a two-bit string DAC for the switch-level function check
* the p-device of XINV0 is always on, so ND0 fights when D0 is high
.subckt tgate A B G GB VDD VSS
XN0 A G B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XN1 B G A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XP0 A GB B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
XP1 B GB A VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends tgate
.subckt inv A Y VDD VSS
XN0 VSS A Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 VDD A Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inv
.subckt inv_fight A Y VDD VSS
XN0 VSS A Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 VDD VSS Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inv_fight
.subckt mux2 I0 I1 Y S SB VDD VSS
X0 I0 Y SB S VDD VSS tgate
X1 I1 Y S SB VDD VSS tgate
.ends mux2
.subckt string4 T0 T1 T2 T3 T4 VSS
XD0 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2
XR0 T0 T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR3 T3 T4 VSS sky130_fd_pr__res_high_po_5p73 l=2
XD1 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends string4
.subckt dac2 VDD REF1 D1 VREFH REF0 D0 VSS
+ VREFL
XSTRING VREFL T1 T2 T3 VREFH VSS string4
XINV0 D0 ND0 VDD VSS inv_fight
XINV1 D1 ND1 VDD VSS inv
* odd taps on REF1
XS1 T1 REF1 ND1 D1 VDD VSS tgate
XS3 T3 REF1 D1 ND1 VDD VSS tgate
* even taps on REF0 through M0 (T0 or T2) and M1 (T2 or T4)
XLOW VREFL T2 M0 D1 ND1 VDD VSS mux2
XHIGH T2 VREFH M1 D1 ND1 VDD VSS mux2
XE0 M0 REF0 ND0 D0 VDD VSS tgate
XE1 M1 REF0 D0 ND0 VDD VSS tgate
.ends dac2
