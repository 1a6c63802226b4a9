* Hand-written: pfet_01v8 MOS-capacitor array, w 1 um, l 0.5 um, 2 rows by 1 column, one finger a unit.
* Both strips of a unit are end strips, 0.055 + 0.17 + 0.06 = 0.285 um long and owned by the one finger.
* ad = as = 0.285 * 1 = 0.285 and pd = ps = 2 * (0.285 + 1) = 2.57.
* The gate goes to GATE; drain, source and body all go to SD.

.subckt pfet_cap_w1_l0p5_2x1 GATE SD
XM1 SD GATE SD SD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.285 as=0.285 pd=2.57 ps=2.57
XM2 SD GATE SD SD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.285 as=0.285 pd=2.57 ps=2.57
.ends pfet_cap_w1_l0p5_2x1
