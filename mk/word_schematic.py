# writes macro/inlat_rf8x8_word.sch from the leaf symbols, in lab_pin style,
# or with --symbol macro/inlat_rf8x8_word.sym
import sys

from schematic import Schematic

bits = 8
pins = [("ipin", "CLK"), ("ipin", "EN"), ("ipin", "SELB")]
pins += [("ipin", f"D{i}") for i in range(bits)]
pins += [("opin", f"Z{i}") for i in range(bits)]
pins += [("iopin", "VPWR"), ("iopin", "VGND")]

# symbol: inputs left, outputs right, supplies top and bottom
if sys.argv[1:] == ["--symbol"]:
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             "L 4 -100 -120 100 -120 {}", "L 4 -100 120 100 120 {}",
             "L 4 -100 -120 -100 120 {}", "L 4 100 -120 100 120 {}"]
    boxes, texts = [], []
    left = right = 0
    for kind, name in pins:
        if kind == "ipin":
            x, y = -120, -100 + 20 * left
            left += 1
            lines.append(f"L 4 -120 {y} -100 {y} {{}}")
            texts.append(f"T {{{name}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
        elif kind == "opin":
            x, y = 120, -70 + 20 * right
            right += 1
            lines.append(f"L 4 100 {y} 120 {y} {{}}")
            texts.append(f"T {{{name}}} 95 {y - 6} 0 1 0.2 0.2 {{}}")
        else:
            top = name == "VPWR"
            x, y = 0, -140 if top else 140
            lines.append(f"L 4 0 {y} 0 {-120 if top else 120} {{}}")
            texts.append(f"T {{{name}}} 0 {-118 if top else 104} 0 0 0.2 0.2 {{hcenter=true}}")
        direction = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
        boxes.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
    texts += ["T {@symname} 0 -156 0 0 0.2 0.2 {hcenter=true}",
              "T {@name} 105 -136 0 0 0.2 0.2 {}",
              "T {written by mk/word_schematic.py --symbol} -100 -190 0 0 0.15 0.15 {}"]
    print("\n".join(lines + boxes + texts))
    sys.exit()

schematic = Schematic("mk/word_schematic.py", -400, -800)
schematic.pins(pins)
sym = schematic.sym
def tap(x, name):
    sym("inlat__tap_1/inlat__tap_1.sym", x, 0, name, [(0, -50, "VPWR"), (0, 50, "VGND")])
tap(0, "xtap0")
sym("inlat__pgen_1/inlat__pgen_1.sym", 300, 0, "xpulse",
    [(-80, -10, "CLK"), (-80, 10, "EN"), (0, -60, "VPWR"), (40, -60, "VPWR"), (0, 60, "VGND"), (40, 60, "VGND"), (80, -10, "WP"), (80, 10, "WPB")])
x = 600
for i in range(bits):
    if i in (3, 7):
        tap(x, f"xtap{1 if i == 3 else 2}")
        x += 200
    sym("inlat__latch_1/inlat__latch_1.sym", x, 0, f"xlatch{i}",
        [(-80, -20, f"D{i}"), (-80, 0, "WP"), (-80, 20, "WPB"), (0, -70, "VPWR"), (40, -70, "VPWR"), (0, 70, "VGND"), (40, 70, "VGND"), (80, 0, f"Q{i}")])
    sym("inlat__rdrv_1/inlat__rdrv_1.sym", x + 300, 0, f"xread{i}",
        [(-80, -10, f"Q{i}"), (-80, 10, "SELB"), (0, -60, "VPWR"), (40, -60, "VPWR"), (0, 60, "VGND"), (40, 60, "VGND"), (80, 0, f"Z{i}")])
    x += 600
print(schematic.text())
