* ------------------------------------------------------------------------------
* noise_schematic.spice   QFG gates and reset switches, schematic names
* ------------------------------------------------------------------------------
* Two switches in small_filter (G0P on INP, G1 on IT) and one in small_cmfb.
* XMD has CLR on its drain, XMP is a pfet and XML an lvt device, so none of
* them is a reset switch.
.subckt small_filter AVDD AVSS CLR INP X1P IT
XM0 INP G0P AVSS AVSS sky130_fd_pr__nfet_01v8 L=5 W=40 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XC0A INP G0P sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XC0B AVSS G0P sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XMS0 G0P CLR INP INP sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM1 X1P G1 AVSS AVSS sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 mult=1 m=1
XC1A X1P G1 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XC1B IT G1 sky130_fd_pr__cap_mim_m3_1 W=8.8 L=8.8 MF=1 m=1
XMS1 G1 CLR IT IT sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1
XMD CLR X1P AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
XMP IT CLR AVDD AVDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1
XML IT CLR INP INP sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 mult=1 m=1
.ends

.subckt small_cmfb AVDD AVSS CLR VS IC
XMC IC GC AVSS AVSS sky130_fd_pr__nfet_01v8 L=5 W=40 nf=1 mult=1 m=1
XCCA VS GC sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCCB IC GC sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XMSC GC CLR IC IC sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 mult=1 m=1
.ends
