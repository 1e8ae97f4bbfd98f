v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
hazlo_loop_filter.sch   QFG log-domain loop filter, both halves
------------------------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {ipin.sym} -400 30 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=CLR}
C {ipin.sym} -400 90 0 0 {name=p4 lab=TIE}
C {ipin.sym} -400 120 0 0 {name=p5 lab=TIEB}
C {ipin.sym} -400 150 0 0 {name=p6 lab=VS}
C {iopin.sym} -400 180 0 0 {name=p7 lab=INP}
C {iopin.sym} -400 210 0 0 {name=p8 lab=INN}
C {iopin.sym} -400 240 0 0 {name=p9 lab=X1P}
C {iopin.sym} -400 270 0 0 {name=p10 lab=X1N}
C {iopin.sym} -400 300 0 0 {name=p11 lab=X2P}
C {iopin.sym} -400 330 0 0 {name=p12 lab=X2N}
C {ipin.sym} -400 360 0 0 {name=p13 lab=IT10P}
C {ipin.sym} -400 390 0 0 {name=p14 lab=IT10N}
C {ipin.sym} -400 420 0 0 {name=p15 lab=IT20P}
C {ipin.sym} -400 450 0 0 {name=p16 lab=IT20N}
C {ipin.sym} -400 480 0 0 {name=p17 lab=IT21P}
C {ipin.sym} -400 510 0 0 {name=p18 lab=IT21N}
T {P half} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M00P L=5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 70 0 1 {name=l19 lab=INP}
C {lab_pin.sym} 220 130 0 1 {name=l20 lab=AVSS}
C {lab_pin.sym} 180 100 0 0 {name=l21 lab=G00P}
C {lab_pin.sym} 220 100 0 1 {name=l22 lab=AVSS}
T {G00 input diode: 200 um^2 sets offset, larger slows the input node;
second input on AVSS keeps w equal to the loop devices} 310 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 40 0 0 {name=C00PA model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 10 0 1 {name=l23 lab=INP}
C {lab_pin.sym} 40 70 0 1 {name=l24 lab=G00P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 160 0 0 {name=C00PB model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 130 0 1 {name=l25 lab=AVSS}
C {lab_pin.sym} 40 190 0 1 {name=l26 lab=G00P}
T {reset switch: its body sits on the node it shorts to, so its junction,
and the conductance ngspice puts across it, sees almost no voltage (drift)} -300 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 250 0 0 {name=MS00P L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 220 0 1 {name=l27 lab=G00P}
C {lab_pin.sym} 160 280 0 1 {name=l28 lab=INP}
C {lab_pin.sym} 120 250 0 0 {name=l29 lab=CLR}
C {lab_pin.sym} 160 250 0 1 {name=l30 lab=INP}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M10BP L=5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 370 0 1 {name=l31 lab=IT10P}
C {lab_pin.sym} 220 430 0 1 {name=l32 lab=AVSS}
C {lab_pin.sym} 180 400 0 0 {name=l33 lab=G10BP}
C {lab_pin.sym} 220 400 0 1 {name=l34 lab=AVSS}
T {G10 bias side, same unit as G00 so w matches} 310 390 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 340 0 0 {name=C10BPA model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 310 0 1 {name=l35 lab=X1P}
C {lab_pin.sym} 40 370 0 1 {name=l36 lab=G10BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 460 0 0 {name=C10BPB model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 430 0 1 {name=l37 lab=IT10P}
C {lab_pin.sym} 40 490 0 1 {name=l38 lab=G10BP}
C {sky130_fd_pr/nfet_01v8.sym} 140 550 0 0 {name=MS10BP L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 520 0 1 {name=l39 lab=G10BP}
C {lab_pin.sym} 160 580 0 1 {name=l40 lab=IT10P}
C {lab_pin.sym} 120 550 0 0 {name=l41 lab=CLR}
C {lab_pin.sym} 160 550 0 1 {name=l42 lab=IT10P}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M10OP L=5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 670 0 1 {name=l43 lab=M10P}
C {lab_pin.sym} 220 730 0 1 {name=l44 lab=AVSS}
C {lab_pin.sym} 180 700 0 0 {name=l45 lab=G10OP}
C {lab_pin.sym} 220 700 0 1 {name=l46 lab=AVSS}
T {G10 output, same unit: its mismatch is input offset} 310 690 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 640 0 0 {name=C10OPA model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 610 0 1 {name=l47 lab=INP}
C {lab_pin.sym} 40 670 0 1 {name=l48 lab=G10OP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 760 0 0 {name=C10OPB model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 730 0 1 {name=l49 lab=IT10P}
C {lab_pin.sym} 40 790 0 1 {name=l50 lab=G10OP}
C {sky130_fd_pr/nfet_01v8.sym} 140 850 0 0 {name=MS10OP L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 820 0 1 {name=l51 lab=G10OP}
C {lab_pin.sym} 160 880 0 1 {name=l52 lab=IT10P}
C {lab_pin.sym} 120 850 0 0 {name=l53 lab=CLR}
C {lab_pin.sym} 160 850 0 1 {name=l54 lab=IT10P}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M20BP L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 970 0 1 {name=l55 lab=IT20P}
C {lab_pin.sym} 220 1030 0 1 {name=l56 lab=AVSS}
C {lab_pin.sym} 180 1000 0 0 {name=l57 lab=G20BP}
C {lab_pin.sym} 220 1000 0 1 {name=l58 lab=AVSS}
T {G20 bias side: second stage, small unit} 310 990 0 0 0.18 0.18 {}
T {second-stage inputs are 8.8 um, not 8.3: with the wiring of the drawn
arrays their w then equals the first stage's (doc/qfg_coupling.rst)} -300 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 940 0 0 {name=C20BPA model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 910 0 1 {name=l59 lab=X2P}
C {lab_pin.sym} 40 970 0 1 {name=l60 lab=G20BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1060 0 0 {name=C20BPB model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 1030 0 1 {name=l61 lab=IT20P}
C {lab_pin.sym} 40 1090 0 1 {name=l62 lab=G20BP}
C {sky130_fd_pr/nfet_01v8.sym} 140 1150 0 0 {name=MS20BP L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 1120 0 1 {name=l63 lab=G20BP}
C {lab_pin.sym} 160 1180 0 1 {name=l64 lab=IT20P}
C {lab_pin.sym} 120 1150 0 0 {name=l65 lab=CLR}
C {lab_pin.sym} 160 1150 0 1 {name=l66 lab=IT20P}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M20OP L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1270 0 1 {name=l67 lab=M2P}
C {lab_pin.sym} 220 1330 0 1 {name=l68 lab=AVSS}
C {lab_pin.sym} 180 1300 0 0 {name=l69 lab=G20OP}
C {lab_pin.sym} 220 1300 0 1 {name=l70 lab=AVSS}
T {G20 output: small to keep the input node fast} 310 1290 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1240 0 0 {name=C20OPA model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 1210 0 1 {name=l71 lab=INP}
C {lab_pin.sym} 40 1270 0 1 {name=l72 lab=G20OP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1360 0 0 {name=C20OPB model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 1330 0 1 {name=l73 lab=IT20P}
C {lab_pin.sym} 40 1390 0 1 {name=l74 lab=G20OP}
C {sky130_fd_pr/nfet_01v8.sym} 140 1450 0 0 {name=MS20OP L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 1420 0 1 {name=l75 lab=G20OP}
C {lab_pin.sym} 160 1480 0 1 {name=l76 lab=IT20P}
C {lab_pin.sym} 120 1450 0 0 {name=l77 lab=CLR}
C {lab_pin.sym} 160 1450 0 1 {name=l78 lab=IT20P}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=M21BP L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1570 0 1 {name=l79 lab=IT21P}
C {lab_pin.sym} 220 1630 0 1 {name=l80 lab=AVSS}
C {lab_pin.sym} 180 1600 0 0 {name=l81 lab=G21BP}
C {lab_pin.sym} 220 1600 0 1 {name=l82 lab=AVSS}
T {G21 bias side} 310 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1540 0 0 {name=C21BPA model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 1510 0 1 {name=l83 lab=X2P}
C {lab_pin.sym} 40 1570 0 1 {name=l84 lab=G21BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1660 0 0 {name=C21BPB model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 1630 0 1 {name=l85 lab=IT21P}
C {lab_pin.sym} 40 1690 0 1 {name=l86 lab=G21BP}
C {sky130_fd_pr/nfet_01v8.sym} 140 1750 0 0 {name=MS21BP L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 1720 0 1 {name=l87 lab=G21BP}
C {lab_pin.sym} 160 1780 0 1 {name=l88 lab=IT21P}
C {lab_pin.sym} 120 1750 0 0 {name=l89 lab=CLR}
C {lab_pin.sym} 160 1750 0 1 {name=l90 lab=IT21P}
C {sky130_fd_pr/nfet_01v8.sym} 200 1900 0 0 {name=M21OP L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1870 0 1 {name=l91 lab=M2P}
C {lab_pin.sym} 220 1930 0 1 {name=l92 lab=AVSS}
C {lab_pin.sym} 180 1900 0 0 {name=l93 lab=G21OP}
C {lab_pin.sym} 220 1900 0 1 {name=l94 lab=AVSS}
T {G21 output} 310 1890 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1840 0 0 {name=C21OPA model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 1810 0 1 {name=l95 lab=X1P}
C {lab_pin.sym} 40 1870 0 1 {name=l96 lab=G21OP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1960 0 0 {name=C21OPB model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 1930 0 1 {name=l97 lab=IT21P}
C {lab_pin.sym} 40 1990 0 1 {name=l98 lab=G21OP}
C {sky130_fd_pr/nfet_01v8.sym} 140 2050 0 0 {name=MS21OP L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 2020 0 1 {name=l99 lab=G21OP}
C {lab_pin.sym} 160 2080 0 1 {name=l100 lab=IT21P}
C {lab_pin.sym} 120 2050 0 0 {name=l101 lab=CLR}
C {lab_pin.sym} 160 2050 0 1 {name=l102 lab=IT21P}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MP10DP0 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 70 0 1 {name=l103 lab=AVDD}
C {lab_pin.sym} 820 130 0 1 {name=l104 lab=S10DP}
C {lab_pin.sym} 780 100 0 0 {name=l105 lab=M10P}
C {lab_pin.sym} 820 100 0 1 {name=l106 lab=AVDD}
T {G10 mirror diode, 2 x 2/20 in series: strong inversion for matching,
small enough that the mirror stays fast against the integrator} 910 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MP10OP0 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 420 0 1 {name=l107 lab=AVDD}
C {lab_pin.sym} 820 480 0 1 {name=l108 lab=S10OP}
C {lab_pin.sym} 780 450 0 0 {name=l109 lab=M10P}
C {lab_pin.sym} 820 450 0 1 {name=l110 lab=AVDD}
T {G10 mirror output into state 1} 910 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 230 0 0 {name=MP10DP1 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 200 0 1 {name=l111 lab=S10DP}
C {lab_pin.sym} 820 260 0 1 {name=l112 lab=M10P}
C {lab_pin.sym} 780 230 0 0 {name=l113 lab=M10P}
C {lab_pin.sym} 820 230 0 1 {name=l114 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 580 0 0 {name=MP10OP1 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 550 0 1 {name=l115 lab=S10OP}
C {lab_pin.sym} 820 610 0 1 {name=l116 lab=X1P}
C {lab_pin.sym} 780 580 0 0 {name=l117 lab=M10P}
C {lab_pin.sym} 820 580 0 1 {name=l118 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MP2DP L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 970 0 1 {name=l119 lab=AVDD}
C {lab_pin.sym} 820 1030 0 1 {name=l120 lab=M2P}
C {lab_pin.sym} 780 1000 0 0 {name=l121 lab=M2P}
C {lab_pin.sym} 820 1000 0 1 {name=l122 lab=AVDD}
T {state-2 mirror diode: sums G20 and G21, small and fast} 910 990 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1150 0 0 {name=MP2OP L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1120 0 1 {name=l123 lab=AVDD}
C {lab_pin.sym} 820 1180 0 1 {name=l124 lab=X2P}
C {lab_pin.sym} 780 1150 0 0 {name=l125 lab=M2P}
C {lab_pin.sym} 820 1150 0 1 {name=l126 lab=AVDD}
T {state-2 mirror output} 910 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1400 0 0 {name=C1P model=cap_mim_m3_1 W=54.5 L=54.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l127 lab=X1P}
C {lab_pin.sym} 800 1430 0 1 {name=l128 lab=AVSS}
T {state 1, 6 pF: the first integrator runs at half gain
and its local loop stays slow against the G10 mirror} 890 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1600 0 0 {name=C2P model=cap_mim_m3_1 W=64 L=64 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l129 lab=X2P}
C {lab_pin.sym} 800 1630 0 1 {name=l130 lab=AVSS}
T {state 2, 8 pF: 35 nA of G20 and G21 slew it by 0.1 V in about 2.3 T,
so X2 stays within 0.1 V of VS at 90 % of full scale} 890 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MH1NP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1770 0 1 {name=l131 lab=X1P}
C {lab_pin.sym} 820 1830 0 1 {name=l132 lab=VS}
C {lab_pin.sym} 780 1800 0 0 {name=l133 lab=TIE}
C {lab_pin.sym} 820 1800 0 1 {name=l134 lab=AVSS}
T {state hold to VS, transmission gate: NMOS alone cannot pass 1 V at the slow corner} 910 1790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1920 0 0 {name=MH1PP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1890 0 1 {name=l135 lab=X1P}
C {lab_pin.sym} 820 1950 0 1 {name=l136 lab=VS}
C {lab_pin.sym} 780 1920 0 0 {name=l137 lab=TIEB}
C {lab_pin.sym} 820 1920 0 1 {name=l138 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2050 0 0 {name=MH2NP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 2020 0 1 {name=l139 lab=X2P}
C {lab_pin.sym} 820 2080 0 1 {name=l140 lab=VS}
C {lab_pin.sym} 780 2050 0 0 {name=l141 lab=TIE}
C {lab_pin.sym} 820 2050 0 1 {name=l142 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 2170 0 0 {name=MH2PP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 2140 0 1 {name=l143 lab=X2P}
C {lab_pin.sym} 820 2200 0 1 {name=l144 lab=VS}
C {lab_pin.sym} 780 2170 0 0 {name=l145 lab=TIEB}
C {lab_pin.sym} 820 2170 0 1 {name=l146 lab=AVDD}
T {N half} 1600 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M00N L=5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 70 0 1 {name=l147 lab=INN}
C {lab_pin.sym} 1820 130 0 1 {name=l148 lab=AVSS}
C {lab_pin.sym} 1780 100 0 0 {name=l149 lab=G00N}
C {lab_pin.sym} 1820 100 0 1 {name=l150 lab=AVSS}
T {G00 input diode: 200 um^2 sets offset, larger slows the input node;
second input on AVSS keeps w equal to the loop devices} 1910 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 40 0 0 {name=C00NA model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 10 0 1 {name=l151 lab=INN}
C {lab_pin.sym} 1640 70 0 1 {name=l152 lab=G00N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 160 0 0 {name=C00NB model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 130 0 1 {name=l153 lab=AVSS}
C {lab_pin.sym} 1640 190 0 1 {name=l154 lab=G00N}
C {sky130_fd_pr/nfet_01v8.sym} 1740 250 0 0 {name=MS00N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1760 220 0 1 {name=l155 lab=G00N}
C {lab_pin.sym} 1760 280 0 1 {name=l156 lab=INN}
C {lab_pin.sym} 1720 250 0 0 {name=l157 lab=CLR}
C {lab_pin.sym} 1760 250 0 1 {name=l158 lab=INN}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M10BN L=5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 370 0 1 {name=l159 lab=IT10N}
C {lab_pin.sym} 1820 430 0 1 {name=l160 lab=AVSS}
C {lab_pin.sym} 1780 400 0 0 {name=l161 lab=G10BN}
C {lab_pin.sym} 1820 400 0 1 {name=l162 lab=AVSS}
T {G10 bias side, same unit as G00 so w matches} 1910 390 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 340 0 0 {name=C10BNA model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 310 0 1 {name=l163 lab=X1N}
C {lab_pin.sym} 1640 370 0 1 {name=l164 lab=G10BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 460 0 0 {name=C10BNB model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 430 0 1 {name=l165 lab=IT10N}
C {lab_pin.sym} 1640 490 0 1 {name=l166 lab=G10BN}
C {sky130_fd_pr/nfet_01v8.sym} 1740 550 0 0 {name=MS10BN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1760 520 0 1 {name=l167 lab=G10BN}
C {lab_pin.sym} 1760 580 0 1 {name=l168 lab=IT10N}
C {lab_pin.sym} 1720 550 0 0 {name=l169 lab=CLR}
C {lab_pin.sym} 1760 550 0 1 {name=l170 lab=IT10N}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=M10ON L=5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 670 0 1 {name=l171 lab=M10N}
C {lab_pin.sym} 1820 730 0 1 {name=l172 lab=AVSS}
C {lab_pin.sym} 1780 700 0 0 {name=l173 lab=G10ON}
C {lab_pin.sym} 1820 700 0 1 {name=l174 lab=AVSS}
T {G10 output, same unit: its mismatch is input offset} 1910 690 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 640 0 0 {name=C10ONA model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 610 0 1 {name=l175 lab=INN}
C {lab_pin.sym} 1640 670 0 1 {name=l176 lab=G10ON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 760 0 0 {name=C10ONB model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 730 0 1 {name=l177 lab=IT10N}
C {lab_pin.sym} 1640 790 0 1 {name=l178 lab=G10ON}
C {sky130_fd_pr/nfet_01v8.sym} 1740 850 0 0 {name=MS10ON L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1760 820 0 1 {name=l179 lab=G10ON}
C {lab_pin.sym} 1760 880 0 1 {name=l180 lab=IT10N}
C {lab_pin.sym} 1720 850 0 0 {name=l181 lab=CLR}
C {lab_pin.sym} 1760 850 0 1 {name=l182 lab=IT10N}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M20BN L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 970 0 1 {name=l183 lab=IT20N}
C {lab_pin.sym} 1820 1030 0 1 {name=l184 lab=AVSS}
C {lab_pin.sym} 1780 1000 0 0 {name=l185 lab=G20BN}
C {lab_pin.sym} 1820 1000 0 1 {name=l186 lab=AVSS}
T {G20 bias side: second stage, small unit} 1910 990 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 940 0 0 {name=C20BNA model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 910 0 1 {name=l187 lab=X2N}
C {lab_pin.sym} 1640 970 0 1 {name=l188 lab=G20BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1060 0 0 {name=C20BNB model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1030 0 1 {name=l189 lab=IT20N}
C {lab_pin.sym} 1640 1090 0 1 {name=l190 lab=G20BN}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1150 0 0 {name=MS20BN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1760 1120 0 1 {name=l191 lab=G20BN}
C {lab_pin.sym} 1760 1180 0 1 {name=l192 lab=IT20N}
C {lab_pin.sym} 1720 1150 0 0 {name=l193 lab=CLR}
C {lab_pin.sym} 1760 1150 0 1 {name=l194 lab=IT20N}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=M20ON L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1270 0 1 {name=l195 lab=M2N}
C {lab_pin.sym} 1820 1330 0 1 {name=l196 lab=AVSS}
C {lab_pin.sym} 1780 1300 0 0 {name=l197 lab=G20ON}
C {lab_pin.sym} 1820 1300 0 1 {name=l198 lab=AVSS}
T {G20 output: small to keep the input node fast} 1910 1290 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1240 0 0 {name=C20ONA model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1210 0 1 {name=l199 lab=INN}
C {lab_pin.sym} 1640 1270 0 1 {name=l200 lab=G20ON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1360 0 0 {name=C20ONB model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1330 0 1 {name=l201 lab=IT20N}
C {lab_pin.sym} 1640 1390 0 1 {name=l202 lab=G20ON}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1450 0 0 {name=MS20ON L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1760 1420 0 1 {name=l203 lab=G20ON}
C {lab_pin.sym} 1760 1480 0 1 {name=l204 lab=IT20N}
C {lab_pin.sym} 1720 1450 0 0 {name=l205 lab=CLR}
C {lab_pin.sym} 1760 1450 0 1 {name=l206 lab=IT20N}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=M21BN L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1570 0 1 {name=l207 lab=IT21N}
C {lab_pin.sym} 1820 1630 0 1 {name=l208 lab=AVSS}
C {lab_pin.sym} 1780 1600 0 0 {name=l209 lab=G21BN}
C {lab_pin.sym} 1820 1600 0 1 {name=l210 lab=AVSS}
T {G21 bias side} 1910 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1540 0 0 {name=C21BNA model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1510 0 1 {name=l211 lab=X2N}
C {lab_pin.sym} 1640 1570 0 1 {name=l212 lab=G21BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1660 0 0 {name=C21BNB model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1630 0 1 {name=l213 lab=IT21N}
C {lab_pin.sym} 1640 1690 0 1 {name=l214 lab=G21BN}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1750 0 0 {name=MS21BN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1760 1720 0 1 {name=l215 lab=G21BN}
C {lab_pin.sym} 1760 1780 0 1 {name=l216 lab=IT21N}
C {lab_pin.sym} 1720 1750 0 0 {name=l217 lab=CLR}
C {lab_pin.sym} 1760 1750 0 1 {name=l218 lab=IT21N}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1900 0 0 {name=M21ON L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1870 0 1 {name=l219 lab=M2N}
C {lab_pin.sym} 1820 1930 0 1 {name=l220 lab=AVSS}
C {lab_pin.sym} 1780 1900 0 0 {name=l221 lab=G21ON}
C {lab_pin.sym} 1820 1900 0 1 {name=l222 lab=AVSS}
T {G21 output} 1910 1890 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1840 0 0 {name=C21ONA model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1810 0 1 {name=l223 lab=X1N}
C {lab_pin.sym} 1640 1870 0 1 {name=l224 lab=G21ON}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1960 0 0 {name=C21ONB model=cap_mim_m3_1 W=8.8 L=8.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1930 0 1 {name=l225 lab=IT21N}
C {lab_pin.sym} 1640 1990 0 1 {name=l226 lab=G21ON}
C {sky130_fd_pr/nfet_01v8.sym} 1740 2050 0 0 {name=MS21ON L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1760 2020 0 1 {name=l227 lab=G21ON}
C {lab_pin.sym} 1760 2080 0 1 {name=l228 lab=IT21N}
C {lab_pin.sym} 1720 2050 0 0 {name=l229 lab=CLR}
C {lab_pin.sym} 1760 2050 0 1 {name=l230 lab=IT21N}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MP10DN0 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 70 0 1 {name=l231 lab=AVDD}
C {lab_pin.sym} 2420 130 0 1 {name=l232 lab=S10DN}
C {lab_pin.sym} 2380 100 0 0 {name=l233 lab=M10N}
C {lab_pin.sym} 2420 100 0 1 {name=l234 lab=AVDD}
T {G10 mirror diode, 2 x 2/20 in series: strong inversion for matching,
small enough that the mirror stays fast against the integrator} 2510 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 450 0 0 {name=MP10ON0 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 420 0 1 {name=l235 lab=AVDD}
C {lab_pin.sym} 2420 480 0 1 {name=l236 lab=S10ON}
C {lab_pin.sym} 2380 450 0 0 {name=l237 lab=M10N}
C {lab_pin.sym} 2420 450 0 1 {name=l238 lab=AVDD}
T {G10 mirror output into state 1} 2510 440 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 230 0 0 {name=MP10DN1 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 200 0 1 {name=l239 lab=S10DN}
C {lab_pin.sym} 2420 260 0 1 {name=l240 lab=M10N}
C {lab_pin.sym} 2380 230 0 0 {name=l241 lab=M10N}
C {lab_pin.sym} 2420 230 0 1 {name=l242 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 580 0 0 {name=MP10ON1 L=20 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 550 0 1 {name=l243 lab=S10ON}
C {lab_pin.sym} 2420 610 0 1 {name=l244 lab=X1N}
C {lab_pin.sym} 2380 580 0 0 {name=l245 lab=M10N}
C {lab_pin.sym} 2420 580 0 1 {name=l246 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=MP2DN L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 970 0 1 {name=l247 lab=AVDD}
C {lab_pin.sym} 2420 1030 0 1 {name=l248 lab=M2N}
C {lab_pin.sym} 2380 1000 0 0 {name=l249 lab=M2N}
C {lab_pin.sym} 2420 1000 0 1 {name=l250 lab=AVDD}
T {state-2 mirror diode: sums G20 and G21, small and fast} 2510 990 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1150 0 0 {name=MP2ON L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1120 0 1 {name=l251 lab=AVDD}
C {lab_pin.sym} 2420 1180 0 1 {name=l252 lab=X2N}
C {lab_pin.sym} 2380 1150 0 0 {name=l253 lab=M2N}
C {lab_pin.sym} 2420 1150 0 1 {name=l254 lab=AVDD}
T {state-2 mirror output} 2510 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1400 0 0 {name=C1N model=cap_mim_m3_1 W=54.5 L=54.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1370 0 1 {name=l255 lab=X1N}
C {lab_pin.sym} 2400 1430 0 1 {name=l256 lab=AVSS}
T {state 1, 6 pF: the first integrator runs at half gain
and its local loop stays slow against the G10 mirror} 2490 1390 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1600 0 0 {name=C2N model=cap_mim_m3_1 W=64 L=64 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 1 {name=l257 lab=X2N}
C {lab_pin.sym} 2400 1630 0 1 {name=l258 lab=AVSS}
T {state 2, 8 pF: 35 nA of G20 and G21 slew it by 0.1 V in about 2.3 T,
so X2 stays within 0.1 V of VS at 90 % of full scale} 2490 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1800 0 0 {name=MH1NN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1770 0 1 {name=l259 lab=X1N}
C {lab_pin.sym} 2420 1830 0 1 {name=l260 lab=VS}
C {lab_pin.sym} 2380 1800 0 0 {name=l261 lab=TIE}
C {lab_pin.sym} 2420 1800 0 1 {name=l262 lab=AVSS}
T {state hold to VS, transmission gate: NMOS alone cannot pass 1 V at the slow corner} 2510 1790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1920 0 0 {name=MH1PN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1890 0 1 {name=l263 lab=X1N}
C {lab_pin.sym} 2420 1950 0 1 {name=l264 lab=VS}
C {lab_pin.sym} 2380 1920 0 0 {name=l265 lab=TIEB}
C {lab_pin.sym} 2420 1920 0 1 {name=l266 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2050 0 0 {name=MH2NN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 2020 0 1 {name=l267 lab=X2N}
C {lab_pin.sym} 2420 2080 0 1 {name=l268 lab=VS}
C {lab_pin.sym} 2380 2050 0 0 {name=l269 lab=TIE}
C {lab_pin.sym} 2420 2050 0 1 {name=l270 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2170 0 0 {name=MH2PN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 2140 0 1 {name=l271 lab=X2N}
C {lab_pin.sym} 2420 2200 0 1 {name=l272 lab=VS}
C {lab_pin.sym} 2380 2170 0 0 {name=l273 lab=TIEB}
C {lab_pin.sym} 2420 2170 0 1 {name=l274 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=MT0N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 70 0 1 {name=l275 lab=INP}
C {lab_pin.sym} 3420 130 0 1 {name=l276 lab=INN}
C {lab_pin.sym} 3380 100 0 0 {name=l277 lab=TIE}
C {lab_pin.sym} 3420 100 0 1 {name=l278 lab=AVSS}
T {input tie: wide, because the DAC current crosses it during reset
and any drop is stored in the G00 gates as offset} 3510 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 220 0 0 {name=MT0P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 190 0 1 {name=l279 lab=INP}
C {lab_pin.sym} 3420 250 0 1 {name=l280 lab=INN}
C {lab_pin.sym} 3380 220 0 0 {name=l281 lab=TIEB}
C {lab_pin.sym} 3420 220 0 1 {name=l282 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 400 0 0 {name=MT1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 370 0 1 {name=l283 lab=X1P}
C {lab_pin.sym} 3420 430 0 1 {name=l284 lab=X1N}
C {lab_pin.sym} 3380 400 0 0 {name=l285 lab=TIE}
C {lab_pin.sym} 3420 400 0 1 {name=l286 lab=AVSS}
T {state ties: transmission gates, both halves see the same charge} 3510 390 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 520 0 0 {name=MT1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 490 0 1 {name=l287 lab=X1P}
C {lab_pin.sym} 3420 550 0 1 {name=l288 lab=X1N}
C {lab_pin.sym} 3380 520 0 0 {name=l289 lab=TIEB}
C {lab_pin.sym} 3420 520 0 1 {name=l290 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 700 0 0 {name=MT2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 670 0 1 {name=l291 lab=X2P}
C {lab_pin.sym} 3420 730 0 1 {name=l292 lab=X2N}
C {lab_pin.sym} 3380 700 0 0 {name=l293 lab=TIE}
C {lab_pin.sym} 3420 700 0 1 {name=l294 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 820 0 0 {name=MT2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3420 790 0 1 {name=l295 lab=X2P}
C {lab_pin.sym} 3420 850 0 1 {name=l296 lab=X2N}
C {lab_pin.sym} 3380 820 0 0 {name=l297 lab=TIEB}
C {lab_pin.sym} 3420 820 0 1 {name=l298 lab=AVDD}
