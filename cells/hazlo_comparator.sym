v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {----------------------------------------------------------------
hazlo_comparator.sym   Comparator block symbol
----------------------------------------------------------------} -150 -190 0 0 0.15 0.15 {font=monospace}
L 4 -130 -80 130 -80 {}
L 4 -130 80 130 80 {}
L 4 -130 -80 -130 80 {}
L 4 130 -80 130 80 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=AVDD dir=inout}
L 4 -150 -60 -130 -60 {}
T {AVDD} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=AVSS dir=inout}
L 4 -150 -40 -130 -40 {}
T {AVSS} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=CLK dir=in}
L 4 -150 -20 -130 -20 {}
T {CLK} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=EN dir=in}
L 4 -150 0 -130 0 {}
T {EN} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=RST dir=in}
L 4 -150 20 -130 20 {}
T {RST} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=X2P dir=in}
L 4 -150 40 -130 40 {}
T {X2P} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=X2N dir=in}
L 4 -150 60 -130 60 {}
T {X2N} -125 56 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=DOUT dir=out}
L 4 130 -60 150 -60 {}
T {DOUT} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=Q dir=out}
L 4 130 -40 150 -40 {}
T {Q} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=QB dir=out}
L 4 130 -20 150 -20 {}
T {QB} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=TIE dir=out}
L 4 130 0 150 0 {}
T {TIE} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=TIEB dir=out}
L 4 130 20 150 20 {}
T {TIEB} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=CLR dir=out}
L 4 130 40 150 40 {}
T {CLR} 125 36 0 1 0.2 0.2 {}
T {@symname} -90 -110 0 0 0.3 0.3 {}
T {@name} 135 -105 0 0 0.2 0.2 {}
