v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 0 40 0 60 {}
L 4 0 -60 0 -40 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 40 40 40 60 {}
L 4 40 -40 40 -60 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=CLK dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=EN dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=VNB dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=VPB dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=WP dir=out}
B 5 77.5 7.5 82.5 12.5 {name=WPB dir=out}
T {CLK} -55 -16 0 0 0.2 0.2 {}
T {EN} -55 4 0 0 0.2 0.2 {}
T {VGND} 0 26 0 0 0.2 0.2 {hcenter=true}
T {VNB} 40 26 0 0 0.2 0.2 {hcenter=true}
T {VPWR} 0 -38 0 0 0.2 0.2 {hcenter=true}
T {VPB} 40 -38 0 0 0.2 0.2 {hcenter=true}
T {WP} 55 -16 0 1 0.2 0.2 {}
T {WPB} 55 4 0 1 0.2 0.2 {}
T {@symname} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -56 0 0 0.2 0.2 {}
