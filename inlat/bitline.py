#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys

# magic's routing layers and their names in the technology LEF
ROUTING = [("locali", "li1"), ("metal1", "met1"), ("metal2", "met2"), ("metal3", "met3")]
RATIO_LIMIT = 2.0
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnum])?", re.I)


class MeasureError(Exception):
    pass


def read(path, what):
    if not os.path.isfile(path):
        raise MeasureError("no {} {}".format(what, path))
    with open(path, errors="replace") as stream:
        return stream.read()


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise MeasureError("{}: {} is not a number".format(where, text)) from None


# technology LEF

def lef_capacitances(path, layer):
    text = read(path, "technology LEF")
    lines = [line.split("#")[0].strip() for line in text.splitlines()]
    try:
        start = lines.index("LAYER " + layer)
        end = lines.index("END " + layer, start)
    except ValueError:
        raise MeasureError("{}: no block LAYER {} ... END {}".format(path, layer, layer)) from None
    values = {}
    for line in lines[start + 1:end]:
        words = line.rstrip(";").split()
        if words[:2] == ["CAPACITANCE", "CPERSQDIST"] and len(words) == 3:
            values["CAPACITANCE CPERSQDIST"] = number(words[2], "{} LAYER {}".format(path, layer))
        elif words[:1] == ["EDGECAPACITANCE"] and len(words) == 2:
            values["EDGECAPACITANCE"] = number(words[1], "{} LAYER {}".format(path, layer))
    for key in ("CAPACITANCE CPERSQDIST", "EDGECAPACITANCE"):
        if key not in values:
            raise MeasureError("{}: LAYER {} has no {}".format(path, layer, key))
    return values


# magic technology file

class Technology:
    def __init__(self, path):
        self.path = path
        self.sections = {}
        name = None
        for line in read(path, "magic technology file").splitlines():
            line = line.split("#")[0].rstrip()
            if not line.strip():
                continue
            if name is None:
                name = line.strip()
                self.sections.setdefault(name, [])
            elif line.strip() == "end" and not line[0].isspace():
                name = None
            else:
                self.sections[name].append(line.strip())
        for section in ("types", "contact", "extract", "cifoutput"):
            if section not in self.sections:
                raise MeasureError("{}: no {} section".format(path, section))

        self.canonical = {}
        for line in self.sections["types"]:
            words = line.split()
            if len(words) == 2:
                names = words[1].split(",")
                for alias in names:
                    self.canonical[alias] = names[0]
        self.residues = {}
        for line in self.sections["contact"]:
            words = line.split()
            if len(words) == 3 and all(word in self.canonical for word in words):
                self.residues[self.canonical[words[0]]] = {self.canonical[word] for word in words[1:]}

    def name(self, alias):
        return self.canonical.get(alias, alias)

    def carriers(self, layer):
        """every type that holds LAYER: the layer and its contacts"""
        return {layer} | {contact for contact, residues in self.residues.items() if layer in residues}

    def nominal_extract(self):
        """the lines of the first extract style that apply to its default variant"""
        lines = self.sections["extract"]
        starts = [index for index, line in enumerate(lines) if line.split()[0] == "style"]
        if not starts:
            raise MeasureError("{}: extract section has no style".format(self.path))
        end = starts[1] if len(starts) > 1 else len(lines)
        applies = True
        found = []
        for line in lines[starts[0] + 1:end]:
            words = line.split()
            if words[0] == "variants":
                variants = "".join(words[1:]).split(",")
                applies = "()" in variants or "*" in variants
            elif applies:
                found.append(words)
        return found

    def style(self):
        return next(line.split()[1] for line in self.sections["extract"] if line.split()[0] == "style")

    def units(self):
        lines = [words for words in self.nominal_extract() if words[0] == "units"]
        if not lines or lines[-1][1:] != ["microns"]:
            raise MeasureError("{}: extract style does not say 'units microns', so its "
                               "capacitances have no known unit".format(self.path))
        return "aF/um2"

    def overlap(self, upper, lower):
        """defaultoverlap of plane UPPER over plane LOWER, in aF/um2"""
        matches = [words for words in self.nominal_extract()
                   if words[0] == "defaultoverlap" and len(words) == 6
                   and words[2] == upper and words[4] == lower]
        if len(matches) != 1:
            raise MeasureError("{}: {} defaultoverlap lines of {} over {} in the nominal extract style, "
                               "need exactly one".format(self.path, len(matches), upper, lower))
        words = matches[0]
        return number(words[5], self.path), " ".join(words[:5])

    def scale(self):
        """micrometres per lambda and the cut rules, from the first cifoutput style"""
        lines = self.sections["cifoutput"]
        per_lambda = None
        cif_unit = 1e-2
        squares = {}
        cif_name = None
        layer_types = []
        for line in lines[1:]:
            words = line.split()
            if words[0] == "style":
                break
            if words[0] == "scalefactor":
                unit = 1e-3 if words[2:3] == ["nanometers"] else 1e-2
                per_lambda = number(words[1], self.path) * unit
                cif_unit = unit
            elif words[0] == "layer":
                layer_types = [self.name(word) for word in "".join(words[2:]).split(",")]
                cif_name = words[1]
            elif words[0] in ("squares", "squares-grid") and len(words) >= 4:
                border, size, separation = (number(word, self.path) * cif_unit for word in words[1:4])
                for kind in layer_types:
                    squares[kind] = (cif_name, border, size, separation)
        if per_lambda is None:
            raise MeasureError("{}: cifoutput style has no scalefactor".format(self.path))
        return per_lambda, squares


# layout

def read_mag(path):
    text = read(path, "layout")
    lines = text.splitlines()
    if not lines or lines[0] != "magic" or "<< end >>" not in lines:
        raise MeasureError("{}: not a whole magic layout (no 'magic' header or no '<< end >>')".format(path))
    magscale = (1, 1)
    kind = None
    rects = {}
    labels = {}
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale" and len(words) == 3 and all(word.isdigit() for word in words[1:]):
            magscale = (int(words[1]), int(words[2]))
        elif words[0] == "<<":
            kind = words[1]
        elif words[0] == "rect":
            if len(words) != 5 or not all(re.fullmatch(r"-?\d+", word) for word in words[1:]):
                raise MeasureError("{}:{}: not 'rect X1 Y1 X2 Y2': {}".format(path, line_number, line))
            rects.setdefault(kind, []).append(tuple(int(word) for word in words[1:]))
        elif words[0] == "rlabel":
            match = re.fullmatch(r"rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (.+)", line)
            if not match:
                raise MeasureError("{}:{}: label not understood: {}".format(path, line_number, line))
            labels.setdefault(match.group(6), (match.group(1), tuple(int(value) for value in match.group(2, 3, 4, 5))))
    return magscale, rects, labels


class Grid:
    """rectangles on the grid of their own edges, so that overlaps merge"""

    def __init__(self, *rect_lists):
        self.xs = sorted({x for rects in rect_lists for rect in rects for x in (rect[0], rect[2])})
        self.ys = sorted({y for rects in rect_lists for rect in rects for y in (rect[1], rect[3])})
        self.column = {x: index for index, x in enumerate(self.xs)}
        self.row = {y: index for index, y in enumerate(self.ys)}

    def cells(self, rects):
        found = set()
        for x1, y1, x2, y2 in rects:
            for i in range(self.column[x1], self.column[x2]):
                for j in range(self.row[y1], self.row[y2]):
                    found.add((i, j))
        return found

    def area(self, cells):
        return sum((self.xs[i + 1] - self.xs[i]) * (self.ys[j + 1] - self.ys[j]) for i, j in cells)

    def perimeter(self, cells):
        length = 0
        for i, j in cells:
            width = self.xs[i + 1] - self.xs[i]
            height = self.ys[j + 1] - self.ys[j]
            length += width * (((i, j - 1) not in cells) + ((i, j + 1) not in cells))
            length += height * (((i - 1, j) not in cells) + ((i + 1, j) not in cells))
        return length

    def components(self, cells):
        left = set(cells)
        while left:
            seed = left.pop()
            group = {seed}
            stack = [seed]
            while stack:
                i, j = stack.pop()
                for neighbour in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)):
                    if neighbour in left:
                        left.remove(neighbour)
                        group.add(neighbour)
                        stack.append(neighbour)
            yield group

    def bounds(self, cells):
        columns = [i for i, _ in cells]
        rows = [j for _, j in cells]
        return (self.xs[min(columns)], self.ys[min(rows)], self.xs[max(columns) + 1], self.ys[max(rows) + 1])


def clip(rects, box):
    inside = []
    for x1, y1, x2, y2 in rects:
        x1, y1, x2, y2 = max(x1, box[0]), max(y1, box[1]), min(x2, box[2]), min(y2, box[3])
        if x1 < x2 and y1 < y2:
            inside.append((x1, y1, x2, y2))
    return inside


def cuts(width, border, size, separation):
    return max(0, int((width - 2 * border + separation) / (size + separation) + 1e-9))


# magic runs

def tcl(text):
    return "{" + text + "}"


def run_magic(script, lines, rcfile, log, wanted):
    if os.path.exists(wanted):
        os.remove(wanted)
    with open(script, "w") as stream:
        stream.write("\n".join(lines + ["quit -noprompt", ""]))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script]
    try:
        with open(log, "w") as stream:
            status = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT,
                                    cwd=os.path.dirname(script), timeout=1800).returncode
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError("magic did not run: {}".format(error)) from None
    if status != 0 or not os.path.isfile(wanted):
        raise MeasureError("magic failed on {} (status {}, no {}), see {}".format(script, status, wanted, log))
    with open(log, errors="replace") as stream:
        trouble = [line.strip() for line in stream
                   if re.search(r"couldn't|could not|not found|error|no paint", line, re.I)]
    if trouble:
        raise MeasureError("magic: {} (see {})".format(trouble[0], log))


def net_layout(arguments, technology):
    scratch = os.path.abspath(arguments.scratch)
    os.makedirs(scratch, exist_ok=True)
    folder = os.path.abspath(arguments.folder)
    top_path = os.path.join(folder, arguments.top + ".mag")
    read_mag(top_path)
    rcfile = arguments.rcfile or os.path.splitext(arguments.tech)[0] + ".magicrc"
    if not os.path.isfile(rcfile):
        raise MeasureError("no magic startup file {}".format(rcfile))

    flat = arguments.top + "_flat"
    flat_path = os.path.join(scratch, flat + ".mag")
    run_magic(os.path.join(scratch, "flatten.tcl"),
              ["addpath " + tcl(folder), "load " + tcl(top_path), "flatten " + flat,
               "load " + flat, "save " + tcl(os.path.join(scratch, flat))],
              rcfile, os.path.join(scratch, "flatten.log"), flat_path)
    magscale, flat_rects, labels = read_mag(flat_path)

    # plain flatten joins instance and pin with a dot, the netlist with a slash
    label = arguments.net.replace("/", ".")
    if label not in labels:
        raise MeasureError("net {} not found in the layout: no label {} in {}".format(arguments.net, label, flat_path))
    layer = technology.name(labels[label][0])
    held = ",".join(sorted(technology.carriers(layer)))

    cell = "bitline_" + re.sub(r"\W", "_", arguments.net)
    cell_path = os.path.join(scratch, cell + ".mag")
    run_magic(os.path.join(scratch, "net.tcl"),
              ["load " + tcl(os.path.join(scratch, flat)), "select top cell", "findlabel " + tcl(label),
               "select clear", "select net " + held, "select save " + tcl(os.path.join(scratch, cell))],
              rcfile, os.path.join(scratch, "net.log"), cell_path)
    net_scale, net_rects, _ = read_mag(cell_path)
    if not any(net_rects.get(kind) for kind in technology.carriers(layer)):
        raise MeasureError("the selection of net {} at label {} holds no {}".format(arguments.net, label, layer))

    # magic writes each cell at the coarsest scale its coordinates allow, so the two files can differ
    denominator = math.lcm(magscale[1], net_scale[1])
    return (denominator, rescale(flat_rects, magscale, denominator),
            rescale(net_rects, net_scale, denominator), cell_path)


def rescale(rects, magscale, denominator):
    factor = magscale[0] * denominator // magscale[1]
    return {kind: [tuple(value * factor for value in rect) for rect in found] for kind, found in rects.items()}


# netlist

def extracted(path, net, ground):
    total = 0.0
    to_ground = 0.0
    count = 0
    for line_number, line in enumerate(read(path, "netlist").splitlines(), 1):
        if line[:1] not in ("C", "c"):
            continue
        words = line.split()
        match = VALUE.fullmatch(words[3]) if len(words) >= 4 else None
        if not match or not all(word.startswith("*") for word in words[4:]):
            raise MeasureError("{}:{}: not 'Cn NODE NODE VALUE': {}".format(path, line_number, line))
        farads = float(match.group(1)) * SCALE[(match.group(2) or "").lower()]
        if net not in words[1:3] or words[1] == words[2]:
            continue
        count += 1
        total += farads * 1e15
        if ground in words[1:3]:
            to_ground += farads * 1e15
    if not count:
        raise MeasureError("net {} not found in {}: no capacitor on it".format(net, path))
    return total, to_ground, count


# hand calculation

def hand(arguments, technology):
    denominator, flat_rects, net_rects, cell_path = net_layout(arguments, technology)
    per_lambda, squares = technology.scale()
    unit = per_lambda / denominator
    lef_name = os.path.basename(arguments.lef)
    tech_name = os.path.basename(arguments.tech)

    def layer_rects(rects, layer):
        return [rect for kind in technology.carriers(layer) for rect in rects.get(kind, [])]

    parts = []
    for layer, lef_layer in ROUTING:
        rects = layer_rects(net_rects, layer)
        if not rects:
            continue
        values = lef_capacitances(arguments.lef, lef_layer)
        grid = Grid(rects)
        cells = grid.cells(rects)
        area = grid.area(cells) * unit * unit
        perimeter = grid.perimeter(cells) * unit
        per_area = values["CAPACITANCE CPERSQDIST"]
        per_edge = values["EDGECAPACITANCE"]
        parts.append(("{} area".format(lef_layer), "{:.4f} um2".format(area), "{:g} pF/um2".format(per_area),
                      area * per_area * 1e3, "{}, LAYER {}, CAPACITANCE CPERSQDIST".format(lef_name, lef_layer)))
        parts.append(("{} perimeter".format(lef_layer), "{:.3f} um".format(perimeter), "{:g} pF/um".format(per_edge),
                      perimeter * per_edge * 1e3, "{}, LAYER {}, EDGECAPACITANCE".format(lef_name, lef_layer)))

    # cut layers carry no capacitance of their own, their pads are in the metal areas
    counted = []
    for contact in sorted(technology.residues):
        residues = technology.residues[contact]
        rects = net_rects.get(contact, [])
        if not rects or not residues <= {layer for layer, _ in ROUTING}:
            continue
        if contact not in squares:
            raise MeasureError("{}: no squares rule for {} in cifoutput".format(arguments.tech, contact))
        cif_name, border, size, separation = squares[contact]
        grid = Grid(rects)
        total = 0
        for group in grid.components(grid.cells(rects)):
            x1, y1, x2, y2 = grid.bounds(group)
            total += (cuts((x2 - x1) * unit, border, size, separation)
                      * cuts((y2 - y1) * unit, border, size, separation))
        counted.append("{} {}".format(total, cif_name.lower()))
    if counted:
        parts.append(("via cuts", ", ".join(counted), "none", 0.0,
                      "cut count from {}, cifoutput squares rules; the pads are in the metal areas".format(tech_name)))

    # crossings of other nets' met1 under the net's met2
    own_upper = layer_rects(net_rects, "metal2")
    if own_upper:
        grid_box = Grid(own_upper)
        box = (grid_box.xs[0], grid_box.ys[0], grid_box.xs[-1], grid_box.ys[-1])
        all_lower = clip(layer_rects(flat_rects, "metal1"), box)
        own_lower = clip(layer_rects(net_rects, "metal1"), box)
        grid = Grid(own_upper, all_lower, own_lower)
        crossing = grid.cells(own_upper) & (grid.cells(all_lower) - grid.cells(own_lower))
        area = grid.area(crossing) * unit * unit
        count = len(list(grid.components(crossing)))
        value, key = technology.overlap("metal2", "metal1")
        parts.append(("met2 over met1", "{} crossing{}, {:.4f} um2".format(count, "" if count == 1 else "s", area),
                      "{:g} {}".format(value, technology.units()), area * value * 1e-3,
                      "{}, extract style {}, {}, units microns".format(tech_name, technology.style(), key)))
    return parts, cell_path


def main(argv):
    parser = argparse.ArgumentParser(prog="bitline.py",
                                     description="hand and extracted capacitance of one wire of the core")
    parser.add_argument("--folder", required=True, help="folder of the core's .mag files")
    parser.add_argument("--top", required=True, help="top cell")
    parser.add_argument("--net", required=True, help="net as the netlist names it, such as data0/Q")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--lef", required=True, help="technology LEF")
    parser.add_argument("--tech", required=True, help="magic technology file")
    parser.add_argument("--rcfile", help="magic startup file, by default the one beside --tech")
    parser.add_argument("--ground", default="VGND")
    parser.add_argument("--scratch", required=True)
    arguments = parser.parse_args(argv)

    try:
        total, to_ground, count = extracted(arguments.netlist, arguments.net, arguments.ground)
        technology = Technology(arguments.tech)
        parts, cell_path = hand(arguments, technology)
    except MeasureError as error:
        print("bitline: FAIL, {}".format(error))
        return 1

    figure = sum(part[3] for part in parts)
    print("net {}, geometry in {}".format(arguments.net, cell_path))
    for name, quantity, value, result, source in parts:
        print("  {:<15} {:<25} x {:<16} = {:7.4f} fF  ({})".format(name, quantity, value, result, source))
    print("hand total = {:.4f} fF".format(figure))
    print("extracted total = {:.4f} fF ({} capacitors on {} in {})".format(
        total, count, arguments.net, os.path.basename(arguments.netlist)))
    print("extracted to {} = {:.4f} fF".format(arguments.ground, to_ground))
    if figure <= 0 or total <= 0:
        print("bitline: FAIL, a figure of zero cannot be compared")
        return 1
    ratio = total / figure
    print("ratio extracted/hand = {:.3f}".format(ratio))
    if 1 / RATIO_LIMIT < ratio < RATIO_LIMIT:
        print("bitline: pass, within a factor of {:g}".format(RATIO_LIMIT))
        return 0
    print("bitline: FAIL, hand and extracted figures are a factor of {:g} or more apart".format(RATIO_LIMIT))
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
