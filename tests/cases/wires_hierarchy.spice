* Hand-written: a cell whose port OUT and inner net N1 are cut into pieces, placed twice in a ring
.subckt cell IN OUT VSS
X1 N1__a IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X2 OUT__label1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
R1 N1 N1__a 1k
R2 OUT OUT__label1 25
R3 VSS VSS__label0 4.4e9
C1 OUT__label1 VSS__label0 1e-16
.ends cell
.subckt vco VSS
Xstage1 RING2 RING1 VSS cell
Xstage2 RING1__3 RING2 VSS cell
R1 RING1 RING1__3 7.5
.ends vco
