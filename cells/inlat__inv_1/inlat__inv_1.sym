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
L 4 -80 0 -60 0 {}
L 4 0 40 0 60 {}
L 4 0 -60 0 -40 {}
L 4 60 0 80 0 {}
L 4 40 40 40 60 {}
L 4 40 -40 40 -60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=VNB dir=inout}
B 5 37.5 -62.5 42.5 -57.5 {name=VPB dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
T {A} -55 -6 0 0 0.2 0.2 {}
T {VGND} 0 26 0 0 0.2 0.2 {hcenter=true}
T {VNB} 40 26 0 0 0.2 0.2 {hcenter=true}
T {VPWR} 0 -38 0 0 0.2 0.2 {hcenter=true}
T {VPB} 40 -38 0 0 0.2 0.2 {hcenter=true}
T {Y} 55 -6 0 1 0.2 0.2 {}
T {@symname} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -56 0 0 0.2 0.2 {}
