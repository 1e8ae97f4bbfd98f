v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* hazlo_bias.sym   Symbol of the bias block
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
L 4 -130 -140 130 -140 {}
L 4 -130 140 130 140 {}
L 4 -130 -140 -130 140 {}
L 4 130 -140 130 140 {}
L 7 -150 -120 -130 -120 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=AVDD dir=inout}
T {AVDD} -125 -126 0 0 0.2 0.2 {}
L 7 -150 -100 -130 -100 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=AVSS dir=inout}
T {AVSS} -125 -106 0 0 0.2 0.2 {}
L 7 -150 -80 -130 -80 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=EN dir=in}
T {EN} -125 -86 0 0 0.2 0.2 {}
L 7 -150 -60 -130 -60 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=RST dir=in}
T {RST} -125 -66 0 0 0.2 0.2 {}
L 7 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=IREF dir=inout}
T {IREF} -125 -46 0 0 0.2 0.2 {}
L 7 150 -120 130 -120 {}
B 5 147.5 -122.5 152.5 -117.5 {name=VS dir=out}
T {VS} 125 -126 0 1 0.2 0.2 {}
L 7 150 -100 130 -100 {}
B 5 147.5 -102.5 152.5 -97.5 {name=VBD dir=out}
T {VBD} 125 -106 0 1 0.2 0.2 {}
L 7 150 -80 130 -80 {}
B 5 147.5 -82.5 152.5 -77.5 {name=VCD dir=out}
T {VCD} 125 -86 0 1 0.2 0.2 {}
L 7 150 -60 130 -60 {}
B 5 147.5 -62.5 152.5 -57.5 {name=IB0P dir=out}
T {IB0P} 125 -66 0 1 0.2 0.2 {}
L 7 150 -40 130 -40 {}
B 5 147.5 -42.5 152.5 -37.5 {name=IB0N dir=out}
T {IB0N} 125 -46 0 1 0.2 0.2 {}
L 7 150 -20 130 -20 {}
B 5 147.5 -22.5 152.5 -17.5 {name=IT10P dir=out}
T {IT10P} 125 -26 0 1 0.2 0.2 {}
L 7 150 0 130 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=IT10N dir=out}
T {IT10N} 125 -6 0 1 0.2 0.2 {}
L 7 150 20 130 20 {}
B 5 147.5 17.5 152.5 22.5 {name=IT20P dir=out}
T {IT20P} 125 14 0 1 0.2 0.2 {}
L 7 150 40 130 40 {}
B 5 147.5 37.5 152.5 42.5 {name=IT20N dir=out}
T {IT20N} 125 34 0 1 0.2 0.2 {}
L 7 150 60 130 60 {}
B 5 147.5 57.5 152.5 62.5 {name=IT21P dir=out}
T {IT21P} 125 54 0 1 0.2 0.2 {}
L 7 150 80 130 80 {}
B 5 147.5 77.5 152.5 82.5 {name=IT21N dir=out}
T {IT21N} 125 74 0 1 0.2 0.2 {}
L 7 150 100 130 100 {}
B 5 147.5 97.5 152.5 102.5 {name=IC1 dir=out}
T {IC1} 125 94 0 1 0.2 0.2 {}
L 7 150 120 130 120 {}
B 5 147.5 117.5 152.5 122.5 {name=IC2 dir=out}
T {IC2} 125 114 0 1 0.2 0.2 {}
T {@symname} -60 145 0 0 0.3 0.3 {}
T {@name} -130 -160 0 0 0.2 0.2 {}
