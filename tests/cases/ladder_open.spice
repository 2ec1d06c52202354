* the four-unit ladder with its second unit missing
.subckt four VREFH VREFL VSS
Rw0 VREFL VREFL__a_1_2t0 10
X0 VREFL__a_1_2t0 t1 VSS sky130_fd_pr__res_high_po_5p73 l=1
Rw1 t1 t1__a_3_4t0 10
Rw2 t1 t1__a_3_4t1 20
Rw3 t1__a_3_4t0 t1__a_5_6t0 20
Rw4 t1__a_3_4t1 t1__a_5_6t0 10
Rw5 t1__a_3_4t0 t1__a_3_4t1 50
Rw6 t2 t2__a_7_8t0 20
Rw7 t2__a_7_8t0 t2__a_7_8t1 30
Rw8 t2__a_7_8t0 t2__a_9_9t0 500
Rw9 t2__a_9_9t0 t2__a_9_9t1 700
X2 t2__a_7_8t1 t3 VSS sky130_fd_pr__res_high_po_5p73 l=2 w=5.73
Rw10 t3 t3__a_1_1t0 40
Rw11 t3 t3__a_1_1t0 60
X3 t3__a_1_1t0 VREFH VSS sky130_fd_pr__res_high_po_5p73 l=1
X4 VSS VSS__a_2_2t0 VSS sky130_fd_pr__res_high_po_5p73 l=1
C0 t1 VSS 1.5e-15
Cw1 t2__a_9_9t1 VSS 2.5e-15
.ends four
