#!/usr/bin/env python3
"""Template deck of the inlat7t row.

usage: template_deck.py FILE.gds ...

Places are in um, in a leaf's own frame or in a row's frame (left end at
x = 0, VGND on y = 0). Exit status 1 on violations, 2 on an unreadable input.
"""

import os
import sys

import klayout.db as db

# row template
SITE = 0.46
HEIGHT = 2.38
RAIL = 0.48
WELL_EDGE = 1.10
WELL_REACH = 0.19
PIN_X0 = 0.23
PIN_Y0 = 0.17
PITCH = 0.34
PIN_ROWS = (1, 2, 3, 4, 5)
TAP_SITES = 56
END_SITES = TAP_SITES // 2

# a met1 stub leaving a rail: at most a site wide, and at least the metal
# space long so that it is a wire and not a ledge that widens the rail
STUB_WIDTH = 0.46
STUB_LENGTH = 0.14

LAYERS = {
    "boundary": (235, 4),
    "nwell": (64, 20),
    "diffusion": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "marker": (81, 4),
}
SUPPLIES = ("VPWR", "VGND")
RULES = (
    "outline.height", "outline.sites", "rail.width", "nwell.edge", "nwell.reach",
    "implant.nsdm", "implant.psdm", "implant.overlap", "implant.exchange",
    "pin.row", "pin.grid", "pin.layer", "marker.81_4",
    "row.grid", "row.orient", "row.nested", "tap.spacing", "tap.end",
)


class DeckError(Exception):
    pass


class Cell:
    """Shapes of one leaf or row in its own frame, in database units."""

    def __init__(self, name, dbu):
        self.name = name
        self.dbu = dbu
        self.regions = {key: db.Region() for key in LAYERS}
        self.labels = []
        self.violations = []
        self.checked = set()
        self.rows = 0

    def units(self, value):
        return int(round(value / self.dbu))

    def um(self, value):
        return value * self.dbu

    def box(self, x0, y0, x1, y1):
        return db.Box(self.units(x0), self.units(y0), self.units(x1), self.units(y1))

    def report(self, rule, box, message):
        assert rule in RULES, rule
        self.violations.append((rule, box, message))

    def report_region(self, rule, region, message):
        for polygon in region.merged().each():
            self.report(rule, polygon.bbox(), message)

    def place(self, box):
        return "({:.3f}, {:.3f}; {:.3f}, {:.3f})".format(
            self.um(box.left), self.um(box.bottom), self.um(box.right), self.um(box.top))


def region_of(layout, cell, key, recursive=False):
    index = layout.find_layer(*LAYERS[key])
    if index is None:
        return db.Region()
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def texts_of(layout, cell, key):
    index = layout.find_layer(*LAYERS[key])
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(index).each(db.Shapes.STexts)]


def outline(layout, cell):
    region = region_of(layout, cell, "boundary").merged()
    if region.count() != 1 or not region.is_box():
        return None
    return region.bbox()


def is_tap(layout, cell):
    return not region_of(layout, cell, "tap", recursive=True).is_empty()


# template rules shared by leaves and rows

def check_outline(cell, box):
    cell.checked.update(("outline.height", "outline.sites"))
    if box.bottom != 0 or box.height() != cell.units(HEIGHT):
        cell.report("outline.height", box, "outline is {:.3f} um high from y = {:.3f} um, not {} um from 0".format(
            cell.um(box.height()), cell.um(box.bottom), HEIGHT))
    sites = box.width() / cell.units(SITE)
    if box.left != 0 or abs(sites - round(sites)) > 1e-9 or round(sites) < 1:
        cell.report("outline.sites", box, "outline is {:.3f} um wide from x = {:.3f} um, not whole {} um sites from 0".format(
            cell.um(box.width()), cell.um(box.left), SITE))


def check_rails(cell, width):
    cell.checked.add("rail.width")
    met1 = cell.regions["met1"].merged()
    half = RAIL / 2.0
    width_um = cell.um(width)
    for name, centre, inward in (("VGND", 0.0, 1), ("VPWR", HEIGHT, -1)):
        band = db.Region(cell.box(0, centre - half, width_um, centre + half))
        missing = band - met1
        if not missing.is_empty():
            cell.report_region("rail.width", missing,
                               "{} rail: no met1 here, inside its {} um band centred on y = {:.2f} um".format(name, RAIL, centre))

        # past the outer edge, and past the ends along the band
        if inward > 0:
            outer = cell.box(-1e3, -1e3, width_um + 1e3, centre - half)
        else:
            outer = cell.box(-1e3, centre + half, width_um + 1e3, HEIGHT + 1e3)
        beyond = met1 & db.Region(outer)
        beyond += met1 & db.Region(cell.box(-1e3, centre - half, 0, centre + half))
        beyond += met1 & db.Region(cell.box(width_um, centre - half, width_um + 1e3, centre + half))
        if not beyond.is_empty():
            cell.report_region("rail.width", beyond,
                               "{} rail: met1 past the {} um band centred on y = {:.2f} um".format(name, RAIL, centre))

        # metal that leaves the inner edge must be a stub, not a wider rail
        inner_edge = centre + inward * half
        if inward > 0:
            inside = db.Region(cell.box(0, inner_edge, width_um, HEIGHT / 2.0))
        else:
            inside = db.Region(cell.box(0, HEIGHT / 2.0, width_um, inner_edge))
        attached = (met1 & inside).merged().interacting(db.Region(band.bbox().enlarged(0, 1)))
        for polygon in attached.each():
            box = polygon.bbox()
            length = box.height()
            if (cell.um(box.width()) > STUB_WIDTH + 1e-9
                    or cell.um(length) < STUB_LENGTH - 1e-9):
                cell.report("rail.width", box,
                            "{} rail: met1 of {:.3f} by {:.3f} um on its inner edge widens the rail (a stub is at most {} um wide and {} um long)".format(
                                name, cell.um(box.width()), cell.um(length), STUB_WIDTH, STUB_LENGTH))


def check_nwell(cell, width):
    cell.checked.update(("nwell.edge", "nwell.reach"))
    width_um = cell.um(width)
    nwell = cell.regions["nwell"].merged()
    wanted = db.Region(cell.box(-WELL_REACH, WELL_EDGE, width_um + WELL_REACH, HEIGHT + WELL_REACH))
    edge = cell.units(WELL_EDGE)

    # the lower edge, judged over the cell's own width within half a micron
    depth = 0.5
    below = nwell & db.Region(cell.box(0, WELL_EDGE - depth, width_um, WELL_EDGE))
    above = db.Region(cell.box(0, WELL_EDGE, width_um, WELL_EDGE + depth)) - nwell
    found = False
    for polygon in below.merged().each():
        box = polygon.bbox()
        cell.report("nwell.edge", box, "n-well below the edge: its lower edge is at y = {:.3f} um, not {:.2f} um".format(
            cell.um(box.bottom), WELL_EDGE))
        found = True
    for polygon in above.merged().each():
        box = polygon.bbox()
        if box.bottom == edge:
            cell.report("nwell.edge", box, "no n-well above the edge: its lower edge is at y = {:.3f} um, not {:.2f} um".format(
                cell.um(box.top), WELL_EDGE))
            found = True
        else:
            cell.report("nwell.reach", box, "no n-well here, inside the well")

    # the rest of the well, and its ends beside the edge unless the edge
    # itself is off
    zone = db.Region(cell.box(-WELL_REACH, WELL_EDGE - depth, width_um + WELL_REACH, WELL_EDGE + depth))
    ends = zone - db.Region(cell.box(0, WELL_EDGE - depth, width_um, WELL_EDGE + depth))
    for kind, difference in (("no n-well", wanted - nwell), ("n-well", nwell - wanted)):
        stray = difference - zone
        if not found:
            stray += difference & ends
        for polygon in stray.merged().each():
            cell.report("nwell.reach", polygon.bbox(), "{} here: the well reaches {:.2f} um past the top and side edges".format(
                kind, WELL_REACH))


def check_implants(cell, width, taps):
    """taps: x spans (database units) of tap cells, where the implants are exchanged."""
    cell.checked.update(("implant.nsdm", "implant.psdm", "implant.overlap", "implant.exchange"))
    width_um = cell.um(width)
    nsdm = cell.regions["nsdm"].merged()
    psdm = cell.regions["psdm"].merged()
    lower = db.Region(cell.box(0, 0, width_um, WELL_EDGE))
    upper = db.Region(cell.box(0, WELL_EDGE, width_um, HEIGHT))
    inside = lower + upper
    exchanged = db.Region()
    for x0, x1 in taps:
        exchanged.insert(db.Box(x0, cell.units(-1e3), x1, cell.units(1e3)))

    overlap = nsdm & psdm
    if not overlap.is_empty():
        cell.report_region("implant.overlap", overlap, "nsdm and psdm overlap")

    for rule, implant, own, other, own_name, other_name in (
            ("implant.nsdm", nsdm, lower, upper, "below", "above"),
            ("implant.psdm", psdm, upper, lower, "above", "below")):
        name = rule.split(".")[1]
        outside = implant - inside
        if not outside.is_empty():
            cell.report_region(rule, outside, "{} past the cell's outline".format(name))
        stray = (implant & other) - exchanged
        if not stray.is_empty():
            cell.report_region(rule, stray, "{} {} the well edge at y = {:.2f} um, outside a tap".format(name, other_name, WELL_EDGE))
        missing = (own - implant) - exchanged
        if not missing.is_empty():
            cell.report_region(rule, missing, "no {} here, {} the well edge at y = {:.2f} um".format(name, own_name, WELL_EDGE))

    # a tap exchanges the implants only over its tap diffusion
    tap_diffusion = cell.regions["tap"]
    for name, swapped in (("nsdm", (nsdm & upper) & exchanged), ("psdm", (psdm & lower) & exchanged)):
        bare = swapped.merged().not_interacting(tap_diffusion)
        if not bare.is_empty():
            cell.report_region("implant.exchange", bare, "{} exchanged in a tap over no tap diffusion".format(name))
    covered = (lower + upper) & exchanged
    bare = covered - nsdm - psdm
    if not bare.is_empty():
        cell.report_region("implant.exchange", bare, "no implant in a tap")


def check_marker(cell):
    cell.checked.add("marker.81_4")
    marker = cell.regions["marker"]
    if not marker.is_empty():
        cell.report_region("marker.81_4", marker, "81/4 (areaid.sc) shape; the leaves carry no such marker")


def check_pins(cell, width):
    cell.checked.update(("pin.row", "pin.grid", "pin.layer"))
    for name, position in cell.labels:
        layer, x, y = position
        place = db.Box(x - 1, y - 1, x + 1, y + 1)
        x_um, y_um = cell.um(x), cell.um(y)
        if layer == "met1":
            if name not in SUPPLIES:
                cell.report("pin.layer", place, "pin {} on met1; signal pins are li1".format(name))
            continue
        if name in SUPPLIES:
            continue
        column = (x_um - PIN_X0) / SITE
        row = (y_um - PIN_Y0) / PITCH
        if (abs(column - round(column)) > 1e-6 or abs(row - round(row)) > 1e-6
                or x_um < 0 or x_um > cell.um(width)):
            cell.report("pin.grid", place, "pin {} at ({:.3f}, {:.3f}) um is off the {} by {} um pin grid".format(
                name, x_um, y_um, SITE, PITCH))
        elif int(round(row)) not in PIN_ROWS:
            cell.report("pin.row", place, "pin {} on row {} (y = {:.3f} um); pins sit on rows {} to {}".format(
                name, int(round(row)), y_um, PIN_ROWS[0], PIN_ROWS[-1]))


# leaves

def check_leaf(layout, source):
    cell = Cell(source.name, layout.dbu)
    for key in LAYERS:
        if not key.endswith("_label"):
            cell.regions[key] = region_of(layout, source, key)
    for key, layer in (("li1_label", "li1"), ("met1_label", "met1")):
        for name, position in texts_of(layout, source, key):
            cell.labels.append((name, (layer, position.x, position.y)))

    box = outline(layout, source)
    cell.checked.add("outline.height")
    if box is None:
        cell.report("outline.height", source.bbox(), "no single rectangle on the outline layer {}/{}".format(*LAYERS["boundary"]))
        return cell
    check_outline(cell, box)
    width = box.width()
    check_rails(cell, width)
    check_nwell(cell, width)
    check_implants(cell, width, [(0, width)] if is_tap(layout, source) else [])
    check_pins(cell, width)
    check_marker(cell)
    return cell


# rows

UPRIGHT = (db.Trans.R0.rot, db.Trans.M90.rot)
FLIPPED = (db.Trans.M0.rot, db.Trans.R180.rot)


def check_row(layout, source, leaves):
    cell = Cell(source.name, layout.dbu)
    cell.checked.update(("row.nested", "row.orient", "row.grid"))
    height = cell.units(HEIGHT)
    rows = {}
    nested = 0
    for instance in source.each_inst():
        child = instance.cell
        trans = instance.trans
        if instance.is_complex() or instance.is_regular_array() or trans.rot not in UPRIGHT + FLIPPED:
            cell.report("row.orient", instance.bbox(), "{} is placed as {}; row cells are upright or flipped".format(
                child.name, instance.dcplx_trans))
            continue
        if child.cell_index() not in leaves:
            # a row of leaves placed whole is checked as a cell of its own
            if all(index in leaves for index in child.each_child_cell()):
                nested += 1
                continue
            cell.report("row.nested", instance.bbox(),
                        "{} holds cells that hold cells; the deck checks rows of leaves and cells of such rows only".format(child.name))
            continue
        # a leaf without an outline fails its own check
        box = leaves[child.cell_index()]
        if box is None:
            continue
        placed = box.transformed(trans)
        flipped = trans.rot in FLIPPED
        rows.setdefault((placed.bottom, placed.top), []).append((placed, flipped, instance))

    for (bottom, top), members in sorted(rows.items()):
        if top - bottom != height:
            for placed, _, instance in members:
                cell.report("row.grid", placed, "{} is {:.3f} um high".format(instance.cell.name, cell.um(top - bottom)))
            continue
        if len({flipped for _, flipped, _ in members}) > 1:
            for placed, flipped, instance in members:
                cell.report("row.orient", placed, "upright and flipped cells share the row from y = {:.3f} um".format(
                    cell.um(bottom)))
            continue
        check_one_row(layout, source, cell, bottom, members)

    if not rows and not nested and not cell.violations:
        cell.report("row.nested", source.bbox(), "a row with no leaf in it")
    return cell


def check_one_row(layout, source, cell, bottom, members):
    site = cell.units(SITE)
    height = cell.units(HEIGHT)
    flipped = members[0][1]
    left = min(placed.left for placed, _, _ in members)
    right = max(placed.right for placed, _, _ in members)

    # the row's frame: left end at x = 0, VGND on y = 0
    if flipped:
        frame = db.Trans(db.Trans.M0, db.Vector(-left, bottom + height))
    else:
        frame = db.Trans(db.Vector(-left, -bottom))

    row = Cell(cell.name, cell.dbu)
    for placed, _, instance in members:
        for key in LAYERS:
            if key.endswith("_label"):
                continue
            row.regions[key] += region_of(layout, instance.cell, key, recursive=True).transformed(frame * instance.trans)
    band = db.Box(left, bottom - cell.units(RAIL), right, bottom + height + cell.units(RAIL))
    for key in LAYERS:
        if key.endswith("_label"):
            continue
        for polygon in region_of(layout, source, key).each():
            if band.contains(polygon.bbox().p1) and band.contains(polygon.bbox().p2):
                row.regions[key].insert(polygon.transformed(frame))

    # sites, gaps and taps along the row
    spans = sorted(((placed.transformed(frame), instance) for placed, _, instance in members),
                   key=lambda item: item[0].left)
    where = "the row at y = {:.3f} um".format(cell.um(bottom))
    end = 0
    previous = None
    for placed, instance in spans:
        name = instance.cell.name
        if placed.left % site:
            row.report("row.grid", placed, "{} in {} starts off the {} um site grid".format(name, where, SITE))
        if placed.left < end:
            row.report("row.grid", placed, "{} overlaps {} in {}".format(name, previous, where))
        elif placed.left > end:
            row.report("row.grid", db.Box(end, 0, placed.left, height),
                       "a gap of {:.3f} um in {}; row cells abut".format(cell.um(placed.left - end), where))
        end = max(end, placed.right)
        previous = name

    taps = [(placed.left, placed.right) for placed, instance in spans if is_tap(layout, instance.cell)]
    length = right - left
    row.checked.update(("tap.spacing", "tap.end"))
    if not taps:
        row.report("tap.end", db.Box(0, 0, length, height), "no tap in {}".format(where))
    else:
        first = taps[0][0] // site
        if first > END_SITES:
            row.report("tap.end", db.Box(0, 0, taps[0][0], height),
                       "{} sites from the left end of {} to its first tap, over {}".format(first, where, END_SITES))
        last = (length - taps[-1][1]) // site
        if last > END_SITES:
            row.report("tap.end", db.Box(taps[-1][1], 0, length, height),
                       "{} sites from the last tap to the right end of {}, over {}".format(last, where, END_SITES))
        for (_, done), (start, _) in zip(taps, taps[1:]):
            between = (start - done) // site
            if between > TAP_SITES:
                row.report("tap.spacing", db.Box(done, 0, start, height),
                           "{} sites between taps in {}, over {}".format(between, where, TAP_SITES))

    cell.rows += 1
    check_rails(row, length)
    check_nwell(row, length)
    check_implants(row, length, taps)
    check_marker(row)

    for rule, box, message in row.violations:
        if where not in message:
            message = "{} ({})".format(message, where)
        cell.violations.append((rule, box, message))
    cell.checked.update(row.checked)


def read(path):
    if not os.path.isfile(path):
        raise DeckError("{}: no such file".format(path))
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != b"\x00\x06\x00\x02":
        raise DeckError("{}: not a GDS file (no GDS header record)".format(path))
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise DeckError("{}: cannot be read: {}".format(path, str(error).splitlines()[0]))
    if layout.cells() == 0:
        raise DeckError("{}: holds no cell".format(path))
    return layout


def check_file(path):
    layout = read(path)
    leaves = {}
    for source in layout.each_cell():
        if source.child_cells() == 0:
            leaves[source.cell_index()] = outline(layout, source)
    results = []
    for source in layout.each_cell():
        if source.child_cells() == 0:
            results.append(("leaf", check_leaf(layout, source)))
        else:
            results.append(("row", check_row(layout, source, leaves)))
    return results


def plural(count, one, many=None):
    return "{} {}".format(count, one if count == 1 else many or one + "s")


def main(arguments):
    if not arguments or any(argument.startswith("-") for argument in arguments):
        print("usage: template_deck.py FILE.gds ...", file=sys.stderr)
        return 2
    results = []
    try:
        for path in arguments:
            results.extend((path, kind, cell) for kind, cell in check_file(path))
    except DeckError as error:
        print("template deck: error: {}".format(error))
        return 2

    count = 0
    for path, kind, cell in results:
        for rule, box, message in sorted(cell.violations, key=lambda item: (item[0], item[1].left, item[1].bottom)):
            print("{} {} {} {}: {}".format(os.path.basename(path), cell.name, rule, cell.place(box), message))
            count += 1

    print()
    print("{:<18} {:>7} {:>6} {:>10}".format("rule", "leaves", "rows", "violations"))
    for rule in RULES:
        leaves = len({cell.name for _, kind, cell in results if kind == "leaf" and rule in cell.checked})
        rows = sum(cell.rows for _, kind, cell in results if kind == "row" and rule in cell.checked)
        found = sum(1 for _, _, cell in results for violation in cell.violations if violation[0] == rule)
        print("{:<18} {:>7} {:>6} {:>10}".format(rule, leaves, rows, found))
    leaves = len({cell.name for _, kind, cell in results if kind == "leaf"})
    rows = sum(cell.rows for _, kind, cell in results if kind == "row")
    verdict = "clean" if count == 0 else plural(count, "violation")
    print("template deck: {}, {} and {}: {}".format(
        plural(leaves, "leaf", "leaves"), plural(rows, "row"), plural(len(arguments), "file"), verdict))
    return 0 if count == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
