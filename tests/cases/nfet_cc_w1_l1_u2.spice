* Hand-written: common-centroid nfet pair, w 1 um, l 1 um, 2 units a side, one row,
* shared gate, one dummy at each end, drawn D A B B A D.
* Each unit is one finger with an end strip of 0.285 um on both sides:
* ad = as = 0.285 * 1 = 0.285 um2, pd = ps = 2 * (0.285 + 1) = 2.57 um.

.subckt nfet_01v8_w1_l1_f1_nt D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
.ends nfet_01v8_w1_l1_f1_nt

.subckt pair DA DB G S B
XDUMMY_1 B B B B nfet_01v8_w1_l1_f1_nt
XDA_1 DA G S B nfet_01v8_w1_l1_f1_nt
XDB_1 DB G S B nfet_01v8_w1_l1_f1_nt
XDB_2 DB G S B nfet_01v8_w1_l1_f1_nt
XDA_2 DA G S B nfet_01v8_w1_l1_f1_nt
XDUMMY_2 B B B B nfet_01v8_w1_l1_f1_nt
.ends pair
