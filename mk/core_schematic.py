# writes macro/inlat_rf8x8_core.sch in lab_pin style: eight word rows,
# the data flops on the write bitlines and the address and write-enable flops
from schematic import Schematic

words = 8
bits = 8

# ports
pins = [("ipin", "CLK")]
pins += [("ipin", f"D{i}") for i in range(bits)]
pins += [("ipin", f"A{i}") for i in range(3)] + [("ipin", "WE")]
pins += [("ipin", f"EN{k}") for k in range(words)]
pins += [("ipin", f"SELB{k}") for k in range(words)]
pins += [("opin", f"AQ{i}") for i in range(3)] + [("opin", "WEQ")]
pins += [("opin", f"RBL{i}") for i in range(bits)]
pins += [("iopin", "VPWR"), ("iopin", "VGND")]
schematic = Schematic("mk/core_schematic.py", -1400, -200)
schematic.pins(pins)
sym = schematic.sym


def tap(x, y, name):
    sym("inlat__tap_1/inlat__tap_1.sym", x, y, name, [(0, -50, "VPWR"), (0, 50, "VGND")])
def flop(size, x, y, name, d, q):
    sym(f"inlat__dfxtp_{size}/inlat__dfxtp_{size}.sym", x, y, name,
        [(-80, -20, d), (-80, 20, "CLK"), (0, -70, "VPWR"), (40, -70, "VPWR"), (0, 70, "VGND"), (40, 70, "VGND"), (80, 0, q)])

# word rows
for k in range(words):
    ports = [(-120, -100, "CLK"), (-120, -80, f"EN{k}"), (-120, -60, f"SELB{k}")]
    ports += [(-120, -40 + 20 * i, f"WBL{i}") for i in range(bits)]
    ports += [(120, -70 + 20 * i, f"RBL{i}") for i in range(bits)]
    ports += [(0, -140, "VPWR"), (0, 140, "VGND")]
    sym("inlat_rf8x8_word.sym", 0, 400 * k, f"xword{k}", ports)

# data flop row
for i in range(bits):
    flop(1, -700, 300 * i, f"xdata{i}", f"D{i}", f"WBL{i}")
for i in range(7):
    tap(-950, 300 * i, f"xtap_data{i}")

# address flop row
for i in range(3):
    flop(2, 500, 300 * i, f"xaddress{i}", f"A{i}", f"AQ{i}")
flop(2, 500, 900, "xenable", "WE", "WEQ")
for i in range(3):
    tap(750, 300 * i, f"xtap_address{i}")
print(schematic.text())
