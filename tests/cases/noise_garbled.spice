* ------------------------------------------------------------------------------
* noise_garbled.spice   A reset switch card that lost its body node
* ------------------------------------------------------------------------------
.subckt small_filter AVDD AVSS CLR INP
XM0 INP G0P AVSS AVSS sky130_fd_pr__nfet_01v8 L=5 W=40
XC0A INP G0P sky130_fd_pr__cap_mim_m3_1 W=19 L=19
XC0B AVSS G0P sky130_fd_pr__cap_mim_m3_1 W=19 L=19
XMS0 G0P CLR INP sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
.ends
