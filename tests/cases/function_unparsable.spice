* a bare MOSFET line, which the library never writes
.subckt top D0 REF0 REF1 VREFH VREFL VDD VSS
M0 REF0 D0 REF1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends top
