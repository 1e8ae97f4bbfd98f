* ------------------------------------------------------------------------------
* noise_extracted.spice   Reset switches as Magic extracts them
* ------------------------------------------------------------------------------
* Lower-case gate nets, renumbered devices, and X7 with its channel
* terminals swapped, so that the gate side is its source.
.subckt small_filter AVDD AVSS CLR INP X1P IT
X0 INP g0p AVSS AVSS sky130_fd_pr__nfet_01v8 ad=11.6 pd=80.58 as=11.6 ps=80.58 w=40 l=5
X1 INP g0p sky130_fd_pr__cap_mim_m3_1 l=19 w=19
X2 AVSS g0p sky130_fd_pr__cap_mim_m3_1 l=19 w=19
X3 g0p CLR INP INP sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
+ w=0.42 l=0.5
X4 X1P g1 AVSS AVSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=20 l=2
X5 X1P g1 sky130_fd_pr__cap_mim_m3_1 l=8.8 w=8.8
X6 IT g1 sky130_fd_pr__cap_mim_m3_1 l=8.8 w=8.8
X7 IT CLR g1 IT sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
Cw0 CLR g1 2.274e-17
Cw1 AVSS CLR 9.4e-14
.ends small_filter
