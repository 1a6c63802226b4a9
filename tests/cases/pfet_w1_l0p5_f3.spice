* Hand-written: pfet_01v8 unit, w 1 um, l 0.5 um, 3 fingers, strips S D S D.
* Finger 1 has its source on the left end strip, finger 3 its drain on the right end strip.
* End strip: 0.285 * 1 = 0.285 and 2 * (0.285 + 1) = 2.57; inner strip: 0.28 * 1 / 2 = 0.14 and 2 * (0.28 + 1) / 2 = 1.28.

.subckt pfet_w1_l0p5_f3 D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.14 as=0.285 pd=1.28 ps=2.57
XM2 D G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.14 as=0.14 pd=1.28 ps=1.28
XM3 D G S B sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.285 as=0.14 pd=2.57 ps=1.28
.ends pfet_w1_l0p5_f3
