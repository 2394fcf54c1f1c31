# xschem schematics in lab_pin style for the generators in mk/: ports, and
# symbols whose pins each get a net label


class Schematic:
    def __init__(self, generator, x, y):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      f"T {{written by {generator}}} {x} {y - 100} 0 0 0.3 0.3 {{}}"]
        self.x, self.y = x, y
        self.labels = 0

    def pins(self, pins):
        for n, (kind, name) in enumerate(pins):
            flip = " 0 1" if kind == "iopin" else " 0 0"
            self.lines.append(f"C {{devices/{kind}.sym}} {self.x} {self.y + 40 * n}{flip} {{name=p{n + 1} lab={name}}}")

    def sym(self, path, x, y, name, ports):
        self.lines.append(f"C {{{path}}} {x} {y} 0 0 {{name={name}}}")
        for px, py, net in ports:
            self.labels += 1
            flip = 0 if px <= 0 else 1
            self.lines.append(f"C {{devices/lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def text(self):
        return "\n".join(self.lines)
