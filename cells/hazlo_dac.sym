v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* hazlo_dac.sym   Symbol of the 1-bit current DAC
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 -130 60 130 60 {}
L 4 -130 -80 -130 60 {}
L 4 130 -80 130 60 {}
L 7 -150 -60 -130 -60 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=AVDD dir=inout}
T {AVDD} -125 -66 0 0 0.2 0.2 {}
L 7 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=AVSS dir=inout}
T {AVSS} -125 -46 0 0 0.2 0.2 {}
L 7 -150 -20 -130 -20 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=VBD dir=in}
T {VBD} -125 -26 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VCD dir=in}
T {VCD} -125 -6 0 0 0.2 0.2 {}
L 7 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=Q dir=in}
T {Q} -125 14 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=QB dir=in}
T {QB} -125 34 0 0 0.2 0.2 {}
L 7 150 -60 130 -60 {}
B 5 147.5 -62.5 152.5 -57.5 {name=INP dir=out}
T {INP} 125 -66 0 1 0.2 0.2 {}
L 7 150 -40 130 -40 {}
B 5 147.5 -42.5 152.5 -37.5 {name=INN dir=out}
T {INN} 125 -46 0 1 0.2 0.2 {}
T {@symname} -60 65 0 0 0.3 0.3 {}
T {@name} -130 -100 0 0 0.2 0.2 {}
