* string, port and supply cases for the switch-level function check, one top each
.subckt string3 D0 D1 REF0 REF1 VREFH VREFL VDD VSS
XR0 VREFL T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR2 T2 VREFH VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends string3
.subckt string5 D0 D1 REF0 REF1 VREFH VREFL VDD VSS
XR0 VREFL T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR3 T3 T4 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR4 T4 VREFH VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends string5
* XR4 hangs between two nodes off the string
.subckt offchain D0 D1 REF0 REF1 VREFH VREFL VDD VSS
XR0 VREFL T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR3 T3 VREFH VSS sky130_fd_pr__res_high_po_5p73 l=2
XR4 REF0 REF1 VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends offchain
* XR4 leaves the string at T2
.subckt branch D0 D1 REF0 REF1 VREFH VREFL VDD VSS
XR0 VREFL T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR3 T3 VREFH VSS sky130_fd_pr__res_high_po_5p73 l=2
XR4 T2 VSS VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends branch
* a shorted unit that is not a dummy
.subckt shorted D0 D1 REF0 REF1 VREFH VREFL VDD VSS
XR0 VREFL T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR3 T3 VREFH VSS sky130_fd_pr__res_high_po_5p73 l=2
XR4 T1 T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends shorted
.subckt broken D0 D1 REF0 REF1 VREFH VREFL VDD VSS
XR0 VREFL T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR3 T3 VREFH VSS sky130_fd_pr__res_high_po_5p73 l=2
XR4 T3 T4 VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends broken
.subckt past D0 D1 REF0 REF1 VREFH VREFL VDD VSS
XR0 VREFL T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR3 T3 VREFH VSS sky130_fd_pr__res_high_po_5p73 l=2
XR4 VREFH T5 VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends past
* four units and no decoder
.subckt nodecoder D0 D1 REF0 REF1 VREFH VREFL VDD VSS
XD0 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2
XR0 VREFL T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR3 T3 VREFH VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends nodecoder
.subckt noref1 D0 D1 REF0 VREFH VREFL VDD VSS
XR0 VREFL T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR3 T3 VREFH VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends noref1
.subckt nodata REF0 REF1 VREFH VREFL VDD VSS
XR0 VREFL VREFH VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends nodata
.subckt gap D0 D2 REF0 REF1 VREFH VREFL VDD VSS
XR0 VREFL T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR3 T3 VREFH VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends gap
* XN0 joins VDD to VSS whenever D0 is high
.subckt bridge D0 D1 REF0 REF1 VREFH VREFL VDD VSS
XR0 VREFL T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR3 T3 VREFH VSS sky130_fd_pr__res_high_po_5p73 l=2
XN0 VDD D0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends bridge
