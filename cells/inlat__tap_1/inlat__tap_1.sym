v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 0 30 0 50 {}
L 4 0 -50 0 -30 {}
B 5 -2.5 47.5 2.5 52.5 {name=VGND dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=VPWR dir=inout}
T {VGND} 0 16 0 0 0.2 0.2 {hcenter=true}
T {VPWR} 0 -28 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -66 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -46 0 0 0.2 0.2 {}
