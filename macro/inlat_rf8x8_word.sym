v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
L 4 100 -70 120 -70 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 100 30 120 30 {}
L 4 100 50 120 50 {}
L 4 100 70 120 70 {}
L 4 0 -140 0 -120 {}
L 4 0 140 0 120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=CLK dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=EN dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=SELB dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=D0 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D1 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=D2 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=D3 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=D4 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=D5 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=D6 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=D7 dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=Z0 dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=Z1 dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=Z2 dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=Z3 dir=out}
B 5 117.5 7.5 122.5 12.5 {name=Z4 dir=out}
B 5 117.5 27.5 122.5 32.5 {name=Z5 dir=out}
B 5 117.5 47.5 122.5 52.5 {name=Z6 dir=out}
B 5 117.5 67.5 122.5 72.5 {name=Z7 dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VPWR dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VGND dir=inout}
T {CLK} -95 -106 0 0 0.2 0.2 {}
T {EN} -95 -86 0 0 0.2 0.2 {}
T {SELB} -95 -66 0 0 0.2 0.2 {}
T {D0} -95 -46 0 0 0.2 0.2 {}
T {D1} -95 -26 0 0 0.2 0.2 {}
T {D2} -95 -6 0 0 0.2 0.2 {}
T {D3} -95 14 0 0 0.2 0.2 {}
T {D4} -95 34 0 0 0.2 0.2 {}
T {D5} -95 54 0 0 0.2 0.2 {}
T {D6} -95 74 0 0 0.2 0.2 {}
T {D7} -95 94 0 0 0.2 0.2 {}
T {Z0} 95 -76 0 1 0.2 0.2 {}
T {Z1} 95 -56 0 1 0.2 0.2 {}
T {Z2} 95 -36 0 1 0.2 0.2 {}
T {Z3} 95 -16 0 1 0.2 0.2 {}
T {Z4} 95 4 0 1 0.2 0.2 {}
T {Z5} 95 24 0 1 0.2 0.2 {}
T {Z6} 95 44 0 1 0.2 0.2 {}
T {Z7} 95 64 0 1 0.2 0.2 {}
T {VPWR} 0 -118 0 0 0.2 0.2 {hcenter=true}
T {VGND} 0 104 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -156 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -136 0 0 0.2 0.2 {}
T {written by mk/word_schematic.py --symbol} -100 -190 0 0 0.15 0.15 {}
