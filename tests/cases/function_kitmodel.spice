* a kit capacitor, which the check cannot follow
.subckt top D0 REF0 REF1 VREFH VREFL VDD VSS
XC0 REF0 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends top
