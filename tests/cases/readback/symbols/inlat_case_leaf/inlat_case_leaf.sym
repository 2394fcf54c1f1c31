v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 0 20 0 {}
B 5 -22.5 -22.5 -17.5 -17.5 {name=D dir=in}
B 5 17.5 -2.5 22.5 2.5 {name=Q dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VPWR dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VGND dir=inout}
T {@symname} -20 -60 0 0 0.3 0.3 {}
