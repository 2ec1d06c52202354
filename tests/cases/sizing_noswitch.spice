* the row's units and dummies without its switches
.subckt sizing_units T0 T1 T2 T3 T4 T5 T6 T7 T8 VSS
XR0 T0 T1 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR1 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR2 T2 T3 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR3 T3 T4 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR4 T4 T5 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR5 T5 T6 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR6 T6 T7 VSS sky130_fd_pr__res_high_po_5p73 l=2
XR7 T7 T8 VSS sky130_fd_pr__res_high_po_5p73 l=2
XD0 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2
XD1 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2
XD2 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2
XD3 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=2
.ends sizing_units
