* Hand-written: nfet_01v8 unit, w 2 um, l 4 um, 4 fingers, strips S D S D S.
* End strips are 0.285 um long and owned by one finger: as 0.285 * 2 = 0.57, ps 2 * (0.285 + 2) = 4.57.
* Inner strips are 0.28 um long and shared by two: 0.28 * 2 / 2 = 0.28, 2 * (0.28 + 2) / 2 = 2.28.

.subckt nfet_w2_l4_f4 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.28 as=0.57 pd=2.28 ps=4.57
XM2 D G S B sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM3 D G S B sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.28 as=0.28 pd=2.28 ps=2.28
XM4 D G S B sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.28 as=0.57 pd=2.28 ps=4.57
.ends nfet_w2_l4_f4
