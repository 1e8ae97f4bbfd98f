v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
hazlo_dac.sch   Cascoded 1-bit current DAC
------------------------------------------------------------------------------} 0 -800 0 0 0.4 0.4 {}
T {Cw capacitors are estimated wire loads, not extracted parasitics.} 0 -620 0 0 0.3 0.3 {}
C {iopin.sym} 120 -540 0 0 {name=p1 lab=AVDD}
C {iopin.sym} 120 -500 0 0 {name=p2 lab=AVSS}
C {ipin.sym} 0 -460 0 0 {name=p3 lab=VBD}
C {ipin.sym} 0 -420 0 0 {name=p4 lab=VCD}
C {ipin.sym} 0 -380 0 0 {name=p5 lab=Q}
C {ipin.sym} 0 -340 0 0 {name=p6 lab=QB}
C {opin.sym} 120 -300 0 0 {name=p7 lab=INP}
C {opin.sym} 120 -260 0 0 {name=p8 lab=INN}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MS1
W=2
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -370 0 1 {name=l9 sig_type=std_logic lab=X1}
C {lab_pin.sym} 480 -400 0 0 {name=l10 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 520 -430 0 1 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 520 -400 0 1 {name=l12 sig_type=std_logic lab=AVDD}
T {equal to MSR1 of the bias block; two give W/L 2/30} 560 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MS2
W=2
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -270 0 1 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 -300 0 0 {name=l14 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 520 -330 0 1 {name=l15 sig_type=std_logic lab=X1}
C {lab_pin.sym} 520 -300 0 1 {name=l16 sig_type=std_logic lab=AVDD}
T {equal to MSR2 of the bias block} 560 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=MC
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -120 0 1 {name=l17 sig_type=std_logic lab=C}
C {lab_pin.sym} 480 -150 0 0 {name=l18 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 520 -180 0 1 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 -150 0 1 {name=l20 sig_type=std_logic lab=AVDD}
T {equal to MCR of the bias block} 560 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 50 0 0 {name=MSP
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 80 0 1 {name=l21 sig_type=std_logic lab=INP}
C {lab_pin.sym} 380 50 0 0 {name=l22 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 20 0 1 {name=l23 sig_type=std_logic lab=C}
C {lab_pin.sym} 420 50 0 1 {name=l24 sig_type=std_logic lab=AVDD}
T {small switch, under 1 fF on INP} 460 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 50 0 0 {name=MSN
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 80 0 1 {name=l25 sig_type=std_logic lab=INN}
C {lab_pin.sym} 780 50 0 0 {name=l26 sig_type=std_logic lab=QB}
C {lab_pin.sym} 820 20 0 1 {name=l27 sig_type=std_logic lab=C}
C {lab_pin.sym} 820 50 0 1 {name=l28 sig_type=std_logic lab=AVDD}
T {small switch, under 1 fF on INN} 860 60 0 0 0.15 0.15 {}
T {Estimated wire loads} 1300 -520 0 0 0.3 0.3 {}
C {capa.sym} 1300 -400 0 0 {name=Cw1 m=1 value=1f device="wire load estimate"}
C {lab_pin.sym} 1300 -430 0 0 {name=l29 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1300 -370 0 0 {name=l30 sig_type=std_logic lab=AVSS}
C {capa.sym} 1420 -400 0 0 {name=Cw2 m=1 value=1f device="wire load estimate"}
C {lab_pin.sym} 1420 -430 0 0 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l32 sig_type=std_logic lab=AVSS}
C {capa.sym} 1540 -400 0 0 {name=Cw3 m=1 value=2f device="wire load estimate"}
C {lab_pin.sym} 1540 -430 0 0 {name=l33 sig_type=std_logic lab=C}
C {lab_pin.sym} 1540 -370 0 0 {name=l34 sig_type=std_logic lab=AVSS}
C {capa.sym} 1660 -400 0 0 {name=Cw4 m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 1660 -430 0 0 {name=l35 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1660 -370 0 0 {name=l36 sig_type=std_logic lab=AVSS}
C {capa.sym} 1780 -400 0 0 {name=Cw5 m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 1780 -430 0 0 {name=l37 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1780 -370 0 0 {name=l38 sig_type=std_logic lab=AVSS}
C {capa.sym} 1300 -220 0 0 {name=Cw6 m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 1300 -250 0 0 {name=l39 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 1300 -190 0 0 {name=l40 sig_type=std_logic lab=AVSS}
C {capa.sym} 1420 -220 0 0 {name=Cw7 m=1 value=5f device="wire load estimate"}
C {lab_pin.sym} 1420 -250 0 0 {name=l41 sig_type=std_logic lab=VCD}
C {lab_pin.sym} 1420 -190 0 0 {name=l42 sig_type=std_logic lab=AVSS}
C {capa.sym} 1540 -220 0 0 {name=Cw8 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 1540 -250 0 0 {name=l43 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1540 -190 0 0 {name=l44 sig_type=std_logic lab=AVSS}
C {capa.sym} 1660 -220 0 0 {name=Cw9 m=1 value=3f device="wire load estimate"}
C {lab_pin.sym} 1660 -250 0 0 {name=l45 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1660 -190 0 0 {name=l46 sig_type=std_logic lab=AVSS}
