* switches and units with no .subckt around them
XT1_1 T1 m1 AB A VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT1_2 m1 O BB B VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT3_1 T3 m3 AB A VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT3_2 m3 O B BB VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT5_1 T5 m5 A AB VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT5_2 m5 O BB B VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT7_1 T7 m7 A AB VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT7_2 m7 O B BB VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT0_1 T0 m0 A0 A0B VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT0_2 m0 E SB S VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT2_1 T2 m2 A0 A0B VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT2_2 m2 E S SB VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT4_1 T4 m4 A1 A1B VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT4_2 m4 E SB S VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT6_1 T6 m6 A1 A1B VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT6_2 m6 E S SB VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT8_1 T8 m8 A2 A2B VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
XT8_2 m8 E SB S VDD VSS aca_tgate_lvt_n1p00_p2p00_l0p15_lp0p35_f1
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
