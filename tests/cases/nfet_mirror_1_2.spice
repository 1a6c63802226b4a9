* Hand-written: nfet mirror row 1:2, w 1 um, l 1 um, one dummy at each end.
* The reference's single unit makes every unit a half unit of w 0.5 um: the branches
* hold 2 and 4 halves, three in each row. The first row is placed by the largest
* lead (branch 2, 1, 2), the second is the first reversed (2, 1, 2).
* ad = as = 0.285 * 0.5 = 0.1425 um2, pd = ps = 2 * (0.285 + 0.5) = 1.57 um.

.subckt nfet_01v8_w0p5_l1_f1_nt D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
.ends nfet_01v8_w0p5_l1_f1_nt

.subckt mirror D1 D2 G S B
XDUMMY_1 B B B B nfet_01v8_w0p5_l1_f1_nt
XD2_1 D2 G S B nfet_01v8_w0p5_l1_f1_nt
XD1_1 D1 G S B nfet_01v8_w0p5_l1_f1_nt
XD2_2 D2 G S B nfet_01v8_w0p5_l1_f1_nt
XDUMMY_2 B B B B nfet_01v8_w0p5_l1_f1_nt
XDUMMY_3 B B B B nfet_01v8_w0p5_l1_f1_nt
XD2_3 D2 G S B nfet_01v8_w0p5_l1_f1_nt
XD1_2 D1 G S B nfet_01v8_w0p5_l1_f1_nt
XD2_4 D2 G S B nfet_01v8_w0p5_l1_f1_nt
XDUMMY_4 B B B B nfet_01v8_w0p5_l1_f1_nt
.ends mirror
