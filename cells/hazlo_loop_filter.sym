v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {hazlo_loop_filter.sym   loop filter symbol} -140 -190.0 0 0 0.2 0.2 {}
L 4 -120 -150.0 120 -150.0 {}
L 4 -120 150.0 120 150.0 {}
L 4 -120 -150.0 -120 150.0 {}
L 4 120 -150.0 120 150.0 {}
B 5 -142.5 -132.5 -137.5 -127.5 {name=AVDD dir=in}
L 4 -140 -130.0 -120 -130.0 {}
T {AVDD} -115 -136.0 0 0 0.15 0.15 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=AVSS dir=in}
L 4 -140 -110.0 -120 -110.0 {}
T {AVSS} -115 -116.0 0 0 0.15 0.15 {}
B 5 -142.5 -92.5 -137.5 -87.5 {name=CLR dir=in}
L 4 -140 -90.0 -120 -90.0 {}
T {CLR} -115 -96.0 0 0 0.15 0.15 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=TIE dir=in}
L 4 -140 -70.0 -120 -70.0 {}
T {TIE} -115 -76.0 0 0 0.15 0.15 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=TIEB dir=in}
L 4 -140 -50.0 -120 -50.0 {}
T {TIEB} -115 -56.0 0 0 0.15 0.15 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=VS dir=in}
L 4 -140 -30.0 -120 -30.0 {}
T {VS} -115 -36.0 0 0 0.15 0.15 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=INP dir=inout}
L 4 -140 -10.0 -120 -10.0 {}
T {INP} -115 -16.0 0 0 0.15 0.15 {}
B 5 -142.5 7.5 -137.5 12.5 {name=INN dir=inout}
L 4 -140 10.0 -120 10.0 {}
T {INN} -115 4.0 0 0 0.15 0.15 {}
B 5 137.5 -132.5 142.5 -127.5 {name=X1P dir=inout}
L 4 120 -130.0 140 -130.0 {}
T {X1P} 115 -136.0 0 1 0.15 0.15 {}
B 5 137.5 -112.5 142.5 -107.5 {name=X1N dir=inout}
L 4 120 -110.0 140 -110.0 {}
T {X1N} 115 -116.0 0 1 0.15 0.15 {}
B 5 137.5 -92.5 142.5 -87.5 {name=X2P dir=inout}
L 4 120 -90.0 140 -90.0 {}
T {X2P} 115 -96.0 0 1 0.15 0.15 {}
B 5 137.5 -72.5 142.5 -67.5 {name=X2N dir=inout}
L 4 120 -70.0 140 -70.0 {}
T {X2N} 115 -76.0 0 1 0.15 0.15 {}
B 5 -142.5 27.5 -137.5 32.5 {name=IT10P dir=in}
L 4 -140 30.0 -120 30.0 {}
T {IT10P} -115 24.0 0 0 0.15 0.15 {}
B 5 -142.5 47.5 -137.5 52.5 {name=IT10N dir=in}
L 4 -140 50.0 -120 50.0 {}
T {IT10N} -115 44.0 0 0 0.15 0.15 {}
B 5 -142.5 67.5 -137.5 72.5 {name=IT20P dir=in}
L 4 -140 70.0 -120 70.0 {}
T {IT20P} -115 64.0 0 0 0.15 0.15 {}
B 5 -142.5 87.5 -137.5 92.5 {name=IT20N dir=in}
L 4 -140 90.0 -120 90.0 {}
T {IT20N} -115 84.0 0 0 0.15 0.15 {}
B 5 -142.5 107.5 -137.5 112.5 {name=IT21P dir=in}
L 4 -140 110.0 -120 110.0 {}
T {IT21P} -115 104.0 0 0 0.15 0.15 {}
B 5 -142.5 127.5 -137.5 132.5 {name=IT21N dir=in}
L 4 -140 130.0 -120 130.0 {}
T {IT21N} -115 124.0 0 0 0.15 0.15 {}
T {@symname} 0 155.0 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -170.0 0 0 0.2 0.2 {hcenter=true}
