* Hand-written: net MID cut into three pieces by two wire resistors, a device on each piece
.subckt chain A B VSS
X1 MID__1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X2 MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
X3 MID__2 MID__2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
R1 MID__1 MID 120.5
R2 MID MID__2 3.2e9
C1 MID__1 VSS 1.5e-16
C2 MID__1 MID__2 2e-17
.ends chain
