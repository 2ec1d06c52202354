.subckt inv A Y VDD VSS
XN0 VSS A Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 VDD A Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inv
.subckt top D0 REF0 REF1 VREFH VREFL VDD VSS
XINV0 D0 ND0 VDD VSS inv
