* a row that ends in the middle of an instance line
.subckt sizing_row T0 T1 T2 T3 T4 T5 T6 T7 T8 E O A AB B BB S SB A0 A0B A1 A1B
+ A2 A2B VDD VSS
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
XT2_2 m2
