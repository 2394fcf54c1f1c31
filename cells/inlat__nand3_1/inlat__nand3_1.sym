v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 0 50 0 70 {}
L 4 0 -70 0 -50 {}
L 4 60 0 80 0 {}
L 4 40 50 40 70 {}
L 4 40 -50 40 -70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=C dir=in}
B 5 -2.5 67.5 2.5 72.5 {name=VGND dir=inout}
B 5 37.5 67.5 42.5 72.5 {name=VNB dir=inout}
B 5 37.5 -72.5 42.5 -67.5 {name=VPB dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=VPWR dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
T {A} -55 -26 0 0 0.2 0.2 {}
T {B} -55 -6 0 0 0.2 0.2 {}
T {C} -55 14 0 0 0.2 0.2 {}
T {VGND} 0 36 0 0 0.2 0.2 {hcenter=true}
T {VNB} 40 36 0 0 0.2 0.2 {hcenter=true}
T {VPWR} 0 -48 0 0 0.2 0.2 {hcenter=true}
T {VPB} 40 -48 0 0 0.2 0.2 {hcenter=true}
T {Y} 55 -6 0 1 0.2 0.2 {}
T {@symname} 0 -86 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -66 0 0 0.2 0.2 {}
