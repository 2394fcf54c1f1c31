#!/usr/bin/env python3
"""Writes the GDS of a template deck case from its text description.

usage: deck_case.py CASE OUT.gds

Lines of a case:
    leaf NAME SITES [KEY=VALUE ...]   a leaf drawn to the row template
    tap NAME [KEY=VALUE ...]          a one-site tap with both tap diffusions
    row NAME ITEM ...                 one row of the cell NAME, cells abutted from
                                      x = 0; ITEM is CELL, CELL:h (mirrored) or
                                      CELL*COUNT, or gap for
                                      an empty site; a second row line for the same
                                      cell adds a row flipped above the first; CELL
                                      may be a cell of earlier row lines, placed whole
    shape NAME LAYER X0 Y0 X1 Y1      one more box in the cell NAME, on nsdm, psdm,
                                      nwell, met1 or tap

Keys: rail_width, nwell_edge, nwell_reach, nsdm_top, psdm_bottom, pin_column,
pin_row, pin_offset (um off the grid in x), height, sites_extra (um added to
the width), stub (WIDTHxLENGTH of met1 from the VGND rail at x = 0.23 um),
marker (yes), ntap (no).
"""

import sys

import klayout.db as db

HEIGHT = 2.38
SITE = 0.46

SHAPE_LAYERS = {"nsdm": (93, 44), "psdm": (94, 20), "nwell": (64, 20), "met1": (68, 20), "tap": (65, 44)}

DEFAULTS = {
    "rail_width": "0.48", "nwell_edge": "1.10", "nwell_reach": "0.19",
    "nsdm_top": "1.10", "psdm_bottom": "1.10", "pin_column": "0", "pin_row": "3",
    "pin_offset": "0", "height": "2.38", "sites_extra": "0", "stub": "",
    "marker": "no", "ntap": "yes",
}


def fail(message):
    print("deck_case: {}".format(message), file=sys.stderr)
    sys.exit(2)


class Writer:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def layer(self, number, datatype):
        return self.layout.layer(number, datatype)

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def text(self, cell, layer, name, x, y):
        cell.shapes(self.layer(*layer)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def frame(self, name, width, keys):
        cell = self.layout.create_cell(name)
        height = float(keys["height"])
        rail = float(keys["rail_width"]) / 2.0
        reach = float(keys["nwell_reach"])
        self.box(cell, (235, 4), 0, 0, width, height)
        self.box(cell, (68, 20), 0, -rail, width, rail)
        self.box(cell, (68, 20), 0, height - rail, width, height + rail)
        self.text(cell, (68, 5), "VGND", width / 2.0, 0)
        self.text(cell, (68, 5), "VPWR", width / 2.0, height)
        self.box(cell, (67, 20), 0, -0.085, width, 0.085)
        self.box(cell, (67, 20), 0, height - 0.085, width, height + 0.085)
        self.box(cell, (64, 20), -reach, float(keys["nwell_edge"]), width + reach, height + reach)
        if keys["stub"]:
            stub_width, stub_length = (float(value) for value in keys["stub"].split("x"))
            self.box(cell, (68, 20), 0.23 - stub_width / 2.0, rail, 0.23 + stub_width / 2.0, rail + stub_length)
        if keys["marker"] == "yes":
            self.box(cell, (81, 4), 0, 0, width, height)
        self.cells[name] = (cell, width)
        return cell

    def leaf(self, name, sites, keys):
        width = sites * SITE + float(keys["sites_extra"])
        cell = self.frame(name, width, keys)
        self.box(cell, (93, 44), 0, 0, width, float(keys["nsdm_top"]))
        self.box(cell, (94, 20), 0, float(keys["psdm_bottom"]), width, float(keys["height"]))
        x = 0.23 + SITE * float(keys["pin_column"]) + float(keys["pin_offset"])
        y = 0.17 + 0.34 * float(keys["pin_row"])
        self.box(cell, (67, 20), x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(cell, (67, 16), x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.text(cell, (67, 5), "A", x, y)

    def tap(self, name, keys):
        cell = self.frame(name, SITE, keys)
        self.box(cell, (94, 20), 0, 0, SITE, 1.48)
        self.box(cell, (93, 44), 0, 1.48, SITE, 2.38)
        self.box(cell, (65, 44), 0.145, 0.135, 0.315, 0.555)
        if keys["ntap"] == "yes":
            self.box(cell, (65, 44), 0.145, 1.825, 0.315, 2.245)

    def row(self, name, items, rows):
        if name not in self.cells:
            self.cells[name] = (self.layout.create_cell(name), None)
            rows[name] = 0
        parent = self.cells[name][0]
        index = rows[name]
        rows[name] += 1
        x = 0.0
        for item in items:
            if item == "gap":
                x += SITE
                continue
            cell_name, _, count = item.partition("*")
            cell_name, _, orientation = cell_name.partition(":")
            if cell_name not in self.cells or cell_name == name:
                fail("row {} places {}, which is not a leaf, tap or row of the case".format(name, cell_name))
            child, width = self.cells[cell_name]
            if width is None:
                width = child.dbbox().width() - 2 * float(DEFAULTS["nwell_reach"])
            for _ in range(int(count) if count else 1):
                mirrored = orientation == "h"
                flipped = index % 2 == 1
                if flipped:
                    trans = db.DTrans(db.DTrans.R180 if mirrored else db.DTrans.M0,
                                      db.DVector(x + width if mirrored else x, (index + 1) * HEIGHT))
                else:
                    trans = db.DTrans(db.DTrans.M90 if mirrored else db.DTrans.R0,
                                      db.DVector(x + width if mirrored else x, index * HEIGHT))
                parent.insert(db.DCellInstArray(child.cell_index(), trans))
                x += width


def main(arguments):
    if len(arguments) != 2:
        fail("usage: deck_case.py CASE OUT.gds")
    source, target = arguments
    writer = Writer()
    rows = {}
    with open(source) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            kind = words[0]
            keys = dict(DEFAULTS)
            if kind in ("leaf", "tap"):
                settings = words[3:] if kind == "leaf" else words[2:]
                for setting in settings:
                    key, _, value = setting.partition("=")
                    if key not in DEFAULTS or not value:
                        fail("{} line {}: '{}' is not a known KEY=VALUE".format(source, number, setting))
                    keys[key] = value
            if kind == "leaf" and len(words) >= 3:
                writer.leaf(words[1], int(words[2]), keys)
            elif kind == "tap" and len(words) >= 2:
                writer.tap(words[1], keys)
            elif kind == "row" and len(words) >= 3:
                writer.row(words[1], words[2:], rows)
            elif kind == "shape" and len(words) == 7 and words[2] in SHAPE_LAYERS and words[1] in writer.cells:
                try:
                    corners = [float(word) for word in words[3:]]
                except ValueError:
                    fail("{} line {}: '{}' has a garbled coordinate".format(source, number, line.strip()))
                writer.box(writer.cells[words[1]][0], SHAPE_LAYERS[words[2]], *corners)
            else:
                fail("{} line {}: '{}' is not a case line".format(source, number, line.strip()))
    writer.layout.write(target)


if __name__ == "__main__":
    main(sys.argv[1:])
