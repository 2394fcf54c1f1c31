# writes cells/inlat__latch_1/inlat__latch_1.sch, in lab_pin style
head = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by mk/latch_schematic.py} -240 -560 0 0 0.3 0.3 {}
T {write gate} -40 -480 0 0 0.3 0.3 {}
T {keeper, pull-up always on, pull-down clocked} 260 -480 0 0 0.3 0.3 {}
T {storage inverter} 860 -480 0 0 0.3 0.3 {}
C {devices/ipin.sym} -240 -400 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -240 -360 0 0 {name=p2 lab=WP}
C {devices/ipin.sym} -240 -320 0 0 {name=p3 lab=WPB}
C {devices/iopin.sym} -240 -260 0 1 {name=p4 lab=VGND}
C {devices/iopin.sym} -400 -260 0 1 {name=p7 lab=VNB}
C {devices/iopin.sym} -400 -220 0 1 {name=p8 lab=VPB}
C {devices/iopin.sym} -240 -220 0 1 {name=p5 lab=VPWR}
C {devices/opin.sym} -160 -160 0 0 {name=p6 lab=Q}
"""
devices = [
    # name, type, x, y, drain, gate, source
    ("MP1", "p", 0, -300, "Q", "WPB", "D"),
    ("MN1", "n", 0, -100, "Q", "WP", "D"),
    ("MP2", "p", 300, -300, "Q", "inverse", "keep_up"),
    ("MP3", "p", 300, -400, "keep_up", "inverse", "VPWR"),
    ("MN2", "n", 300, -100, "Q", "WPB", "keep_down"),
    ("MN3", "n", 300, 0, "keep_down", "inverse", "VGND"),
    ("MP4", "p", 900, -300, "inverse", "Q", "VPWR"),
    ("MN4", "n", 900, -100, "inverse", "Q", "VGND"),
]
out = [head.rstrip("\n")]
label = 0
for name, kind, x, y, drain, gate, source in devices:
    model = "pfet_01v8" if kind == "p" else "nfet_01v8"
    body = "VPB" if kind == "p" else "VNB"
    out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL=0.15\nW=0.42\nnf=1\nmult=1\nmodel={model}\nspiceprefix=X\n}}")
    # pfet: source on top (y-30), drain below (y+30); nfet: drain on top
    if kind == "p":
        top, bottom = source, drain
    else:
        top, bottom = drain, source
    for px, py, lab in ((x - 20, y, gate), (x + 20, y - 30, top), (x + 20, y + 30, bottom), (x + 20, y, body)):
        label += 1
        out.append(f"C {{devices/lab_pin.sym}} {px} {py} 0 0 {{name=l{label} lab={lab}}}")
print("\n".join(out))
