v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {hazlo_cmfb.sym   CMFB symbol} -140 -110.0 0 0 0.2 0.2 {}
L 4 -120 -70.0 120 -70.0 {}
L 4 -120 70.0 120 70.0 {}
L 4 -120 -70.0 -120 70.0 {}
L 4 120 -70.0 120 70.0 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=AVDD dir=in}
L 4 -140 -50.0 -120 -50.0 {}
T {AVDD} -115 -56.0 0 0 0.15 0.15 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=AVSS dir=in}
L 4 -140 -30.0 -120 -30.0 {}
T {AVSS} -115 -36.0 0 0 0.15 0.15 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=CLR dir=in}
L 4 -140 -10.0 -120 -10.0 {}
T {CLR} -115 -16.0 0 0 0.15 0.15 {}
B 5 -142.5 7.5 -137.5 12.5 {name=VS dir=in}
L 4 -140 10.0 -120 10.0 {}
T {VS} -115 4.0 0 0 0.15 0.15 {}
B 5 137.5 -52.5 142.5 -47.5 {name=X1P dir=inout}
L 4 120 -50.0 140 -50.0 {}
T {X1P} 115 -56.0 0 1 0.15 0.15 {}
B 5 137.5 -32.5 142.5 -27.5 {name=X1N dir=inout}
L 4 120 -30.0 140 -30.0 {}
T {X1N} 115 -36.0 0 1 0.15 0.15 {}
B 5 137.5 -12.5 142.5 -7.5 {name=X2P dir=inout}
L 4 120 -10.0 140 -10.0 {}
T {X2P} 115 -16.0 0 1 0.15 0.15 {}
B 5 137.5 7.5 142.5 12.5 {name=X2N dir=inout}
L 4 120 10.0 140 10.0 {}
T {X2N} 115 4.0 0 1 0.15 0.15 {}
B 5 -142.5 27.5 -137.5 32.5 {name=IC1 dir=in}
L 4 -140 30.0 -120 30.0 {}
T {IC1} -115 24.0 0 0 0.15 0.15 {}
B 5 -142.5 47.5 -137.5 52.5 {name=IC2 dir=in}
L 4 -140 50.0 -120 50.0 {}
T {IC2} -115 44.0 0 0 0.15 0.15 {}
T {@symname} 0 75.0 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -90.0 0 0 0.2 0.2 {hcenter=true}
