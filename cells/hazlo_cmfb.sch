v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
hazlo_cmfb.sch   companding CMFB with cross-coupled discharge
------------------------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {font=monospace}
C {ipin.sym} -400 0 0 0 {name=p1 lab=AVDD}
C {ipin.sym} -400 30 0 0 {name=p2 lab=AVSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=CLR}
C {ipin.sym} -400 90 0 0 {name=p4 lab=VS}
C {iopin.sym} -400 120 0 0 {name=p5 lab=X1P}
C {iopin.sym} -400 150 0 0 {name=p6 lab=X1N}
C {iopin.sym} -400 180 0 0 {name=p7 lab=X2P}
C {iopin.sym} -400 210 0 0 {name=p8 lab=X2N}
C {ipin.sym} -400 240 0 0 {name=p9 lab=IC1}
C {ipin.sym} -400 270 0 0 {name=p10 lab=IC2}
T {State 1: the product I1P I1N sets the common mode.
Each reset switch has its body on the node it shorts to, so that
its junction, and ngspice's gmin across it, sees almost no voltage} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MC1B L=5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 70 0 1 {name=l11 lab=IC1}
C {lab_pin.sym} 220 130 0 1 {name=l12 lab=AVSS}
C {lab_pin.sym} 180 100 0 0 {name=l13 lab=GC1B}
C {lab_pin.sym} 220 100 0 1 {name=l14 lab=AVSS}
T {reference reads VS, the level both states had at reset} 310 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 40 0 0 {name=CC1BA model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 10 0 1 {name=l15 lab=VS}
C {lab_pin.sym} 40 70 0 1 {name=l16 lab=GC1B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 160 0 0 {name=CC1BB model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 130 0 1 {name=l17 lab=IC1}
C {lab_pin.sym} 40 190 0 1 {name=l18 lab=GC1B}
C {sky130_fd_pr/nfet_01v8.sym} 140 250 0 0 {name=MSC1B L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 220 0 1 {name=l19 lab=GC1B}
C {lab_pin.sym} 160 280 0 1 {name=l20 lab=IC1}
C {lab_pin.sym} 120 250 0 0 {name=l21 lab=CLR}
C {lab_pin.sym} 160 250 0 1 {name=l22 lab=IC1}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MC1P L=5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 370 0 1 {name=l23 lab=X1P}
C {lab_pin.sym} 220 430 0 1 {name=l24 lab=AVSS}
C {lab_pin.sym} 180 400 0 0 {name=l25 lab=GC1P}
C {lab_pin.sym} 220 400 0 1 {name=l26 lab=AVSS}
T {discharges X1P in proportion to I1N: the cross coupling
keeps the difference free of CMFB terms; same unit as G10,
but the cross input (CC1PA, CC1NA) is 19 x 18.3: its differential gain
then equals G10B's on X1 in the extracted loop filter, so the first
state neither grows nor decays (note first_integrator_leak)} 310 390 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 340 0 0 {name=CC1PA model=cap_mim_m3_1 W=19 L=18.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 310 0 1 {name=l27 lab=X1N}
C {lab_pin.sym} 40 370 0 1 {name=l28 lab=GC1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 460 0 0 {name=CC1PB model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 430 0 1 {name=l29 lab=IC1}
C {lab_pin.sym} 40 490 0 1 {name=l30 lab=GC1P}
C {sky130_fd_pr/nfet_01v8.sym} 140 550 0 0 {name=MSC1P L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 520 0 1 {name=l31 lab=GC1P}
C {lab_pin.sym} 160 580 0 1 {name=l32 lab=IC1}
C {lab_pin.sym} 120 550 0 0 {name=l33 lab=CLR}
C {lab_pin.sym} 160 550 0 1 {name=l34 lab=IC1}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MC1N L=5 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 670 0 1 {name=l35 lab=X1N}
C {lab_pin.sym} 220 730 0 1 {name=l36 lab=AVSS}
C {lab_pin.sym} 180 700 0 0 {name=l37 lab=GC1N}
C {lab_pin.sym} 220 700 0 1 {name=l38 lab=AVSS}
T {discharges X1N in proportion to I1P} 310 690 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 640 0 0 {name=CC1NA model=cap_mim_m3_1 W=19 L=18.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 610 0 1 {name=l39 lab=X1P}
C {lab_pin.sym} 40 670 0 1 {name=l40 lab=GC1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 760 0 0 {name=CC1NB model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 730 0 1 {name=l41 lab=IC1}
C {lab_pin.sym} 40 790 0 1 {name=l42 lab=GC1N}
C {sky130_fd_pr/nfet_01v8.sym} 140 850 0 0 {name=MSC1N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 820 0 1 {name=l43 lab=GC1N}
C {lab_pin.sym} 160 880 0 1 {name=l44 lab=IC1}
C {lab_pin.sym} 120 850 0 0 {name=l45 lab=CLR}
C {lab_pin.sym} 160 850 0 1 {name=l46 lab=IC1}
T {State 2} 900 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MC2B L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 70 0 1 {name=l47 lab=IC2}
C {lab_pin.sym} 1120 130 0 1 {name=l48 lab=AVSS}
C {lab_pin.sym} 1080 100 0 0 {name=l49 lab=GC2B}
C {lab_pin.sym} 1120 100 0 1 {name=l50 lab=AVSS}
T {second stage: small unit like G20 and G21} 1210 90 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 40 0 0 {name=CC2BA model=cap_mim_m3_1 W=8.3 L=8.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 10 0 1 {name=l51 lab=VS}
C {lab_pin.sym} 940 70 0 1 {name=l52 lab=GC2B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 160 0 0 {name=CC2BB model=cap_mim_m3_1 W=8.3 L=8.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 130 0 1 {name=l53 lab=IC2}
C {lab_pin.sym} 940 190 0 1 {name=l54 lab=GC2B}
C {sky130_fd_pr/nfet_01v8.sym} 1040 250 0 0 {name=MSC2B L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 220 0 1 {name=l55 lab=GC2B}
C {lab_pin.sym} 1060 280 0 1 {name=l56 lab=IC2}
C {lab_pin.sym} 1020 250 0 0 {name=l57 lab=CLR}
C {lab_pin.sym} 1060 250 0 1 {name=l58 lab=IC2}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MC2P L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 370 0 1 {name=l59 lab=X2P}
C {lab_pin.sym} 1120 430 0 1 {name=l60 lab=AVSS}
C {lab_pin.sym} 1080 400 0 0 {name=l61 lab=GC2P}
C {lab_pin.sym} 1120 400 0 1 {name=l62 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 340 0 0 {name=CC2PA model=cap_mim_m3_1 W=8.3 L=8.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 310 0 1 {name=l63 lab=X2N}
C {lab_pin.sym} 940 370 0 1 {name=l64 lab=GC2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 460 0 0 {name=CC2PB model=cap_mim_m3_1 W=8.3 L=8.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 430 0 1 {name=l65 lab=IC2}
C {lab_pin.sym} 940 490 0 1 {name=l66 lab=GC2P}
C {sky130_fd_pr/nfet_01v8.sym} 1040 550 0 0 {name=MSC2P L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 520 0 1 {name=l67 lab=GC2P}
C {lab_pin.sym} 1060 580 0 1 {name=l68 lab=IC2}
C {lab_pin.sym} 1020 550 0 0 {name=l69 lab=CLR}
C {lab_pin.sym} 1060 550 0 1 {name=l70 lab=IC2}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MC2N L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 670 0 1 {name=l71 lab=X2N}
C {lab_pin.sym} 1120 730 0 1 {name=l72 lab=AVSS}
C {lab_pin.sym} 1080 700 0 0 {name=l73 lab=GC2N}
C {lab_pin.sym} 1120 700 0 1 {name=l74 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 640 0 0 {name=CC2NA model=cap_mim_m3_1 W=8.3 L=8.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 610 0 1 {name=l75 lab=X2P}
C {lab_pin.sym} 940 670 0 1 {name=l76 lab=GC2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 760 0 0 {name=CC2NB model=cap_mim_m3_1 W=8.3 L=8.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 730 0 1 {name=l77 lab=IC2}
C {lab_pin.sym} 940 790 0 1 {name=l78 lab=GC2N}
C {sky130_fd_pr/nfet_01v8.sym} 1040 850 0 0 {name=MSC2N L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 820 0 1 {name=l79 lab=GC2N}
C {lab_pin.sym} 1060 880 0 1 {name=l80 lab=IC2}
C {lab_pin.sym} 1020 850 0 0 {name=l81 lab=CLR}
C {lab_pin.sym} 1060 850 0 1 {name=l82 lab=IC2}
T {Estimated wire loads, to be replaced by extraction} 1800 0 0 0 0.25 0.25 {}
C {capa.sym} 1800 150 0 0 {name=Cw0 value=5f m=1 device="wire load estimate"}
C {lab_pin.sym} 1800 120 0 1 {name=l83 lab=IC1}
C {lab_pin.sym} 1800 180 0 1 {name=l84 lab=AVSS}
C {capa.sym} 1920 150 0 0 {name=Cw1 value=5f m=1 device="wire load estimate"}
C {lab_pin.sym} 1920 120 0 1 {name=l85 lab=IC2}
C {lab_pin.sym} 1920 180 0 1 {name=l86 lab=AVSS}
C {capa.sym} 2040 150 0 0 {name=Cw2 value=2f m=1 device="wire load estimate"}
C {lab_pin.sym} 2040 120 0 1 {name=l87 lab=GC1B}
C {lab_pin.sym} 2040 180 0 1 {name=l88 lab=AVSS}
C {capa.sym} 2160 150 0 0 {name=Cw3 value=2f m=1 device="wire load estimate"}
C {lab_pin.sym} 2160 120 0 1 {name=l89 lab=GC1P}
C {lab_pin.sym} 2160 180 0 1 {name=l90 lab=AVSS}
C {capa.sym} 1800 300 0 0 {name=Cw4 value=2f m=1 device="wire load estimate"}
C {lab_pin.sym} 1800 270 0 1 {name=l91 lab=GC1N}
C {lab_pin.sym} 1800 330 0 1 {name=l92 lab=AVSS}
C {capa.sym} 1920 300 0 0 {name=Cw5 value=2f m=1 device="wire load estimate"}
C {lab_pin.sym} 1920 270 0 1 {name=l93 lab=GC2B}
C {lab_pin.sym} 1920 330 0 1 {name=l94 lab=AVSS}
C {capa.sym} 2040 300 0 0 {name=Cw6 value=2f m=1 device="wire load estimate"}
C {lab_pin.sym} 2040 270 0 1 {name=l95 lab=GC2P}
C {lab_pin.sym} 2040 330 0 1 {name=l96 lab=AVSS}
C {capa.sym} 2160 300 0 0 {name=Cw7 value=2f m=1 device="wire load estimate"}
C {lab_pin.sym} 2160 270 0 1 {name=l97 lab=GC2N}
C {lab_pin.sym} 2160 330 0 1 {name=l98 lab=AVSS}
