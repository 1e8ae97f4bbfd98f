* ------------------------------------------------------------------------------
* qfg_small.spice   Two QFG gate pairs with known capacitance
* ------------------------------------------------------------------------------
* g1p: inputs INP and AVSS of 10 x 10 um, 207.6 fF each; 6.75 fF of wiring,
* 6.5 fF of it on INP and AVSS. g1n: INN as two 5 x 10 um units (211.4 fF)
* and AVSS of 10 x 10 um; 4.5 fF of wiring, 4 fF on its inputs.
* g2p: 1 fF of wiring, none on its inputs; g2n: 3 fF, 1 fF on X1N.
.subckt qfg_small AVSS INP INN X1P X1N
X1 INP g1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 AVSS g1p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 INN g1n sky130_fd_pr__cap_mim_m3_1 l=10 w=5
X4 INN g1n sky130_fd_pr__cap_mim_m3_1 L=10 W=5
X5 AVSS g1n sky130_fd_pr__cap_mim_m3_1 l=10
+ w=10
X6 X1P g2p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 INP g2p sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 X1N g2n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 INN g2n sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 g1p AVSS g1p AVSS sky130_fd_pr__nfet_01v8 w=4 l=1
Cw0 g1p AVSS 3f
Cw1 g1p INP 1.5e-15
Cw2 X1P g1p 0.25f
Cw3 AVSS g1p 2e-15
Cw4 g1n AVSS 4.0f
Cw5 g1n X1N 0.5f
Cw6 g2p AVSS 1f
Cw7 g2n X1N 1f
Cw8 AVSS g2n 0.002p
Cw9 g1p g1p 9f
.ends qfg_small
