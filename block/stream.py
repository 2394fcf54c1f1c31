#!/usr/bin/env python3
"""Routed DEF of the block to GDS, the leaf cells taken from the GDS written by Magic.

usage: stream.py --def FILE.def --lef FILE.lef ... --gds FILE.gds ... --out FILE.gds

The technology LEF comes first among the LEF files. The die area is drawn on
235/4 (prBoundary) in the top cell. Exit status 1 on an error, and no output
file is left.
"""

import argparse
import os
import re
import sys
import tempfile

import klayout.db as db

NAME = os.path.basename(__file__)
LAYER_MAP = os.path.join(os.path.dirname(os.path.abspath(__file__)), "layers.map")
GDS_HEADER = b"\x00\x06\x00\x02"

# only component instances carry this property, which tells them apart from
# the via instances of the routing
COMPONENT = "component"


class StreamError(Exception):
    pass


def first_line(error):
    line = str(error).strip().splitlines()[0]
    return re.sub(r" in Layout\.read$", "", line)


def read_leaves(paths):
    sources = []
    offered = {}
    for path in paths:
        if not os.path.isfile(path):
            raise StreamError("{}: no such file".format(path))
        with open(path, "rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise StreamError("{}: not a GDS file (no GDS header record)".format(path))
        source = db.Layout()
        try:
            source.read(path)
        except RuntimeError as error:
            raise StreamError("{}: cannot be read: {}".format(path, first_line(error)))
        if source.cells() == 0:
            raise StreamError("{}: holds no cell".format(path))
        for cell in source.top_cells():
            if cell.name in offered:
                raise StreamError("{}: cell {} is also in {}".format(path, cell.name, offered[cell.name]))
            offered[cell.name] = path
        sources.append((path, source))
    return sources, offered


def design_name(path):
    if not os.path.isfile(path):
        raise StreamError("{}: no such file".format(path))
    with open(path, encoding="utf-8", errors="replace") as stream:
        text = stream.read()
    found = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.MULTILINE)
    if not found:
        raise StreamError("{}: not a DEF file (no DESIGN statement)".format(path))

    # END DESIGN is required because the reader accepts a DEF cut short
    # between two sections without an error
    if not re.search(r"^\s*END\s+DESIGN\b", text, re.MULTILINE):
        raise StreamError("{}: cut short (no END DESIGN statement)".format(path))
    return found.group(1)


def reader_options(lef_paths, sources):
    for path in lef_paths + [LAYER_MAP]:
        if not os.path.isfile(path):
            raise StreamError("{}: no such file".format(path))
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.paths_relative_to_cwd = True
    config.read_lef_with_def = False
    config.lef_files = [os.path.abspath(path) for path in lef_paths]
    config.map_file = LAYER_MAP
    config.instance_property_name = COMPONENT

    # mode 2 never draws a master from LEF, and one without a GDS cell is
    # left as a ghost cell
    config.macro_resolution_mode = 2
    config.macro_layouts = [source for _, source in sources]
    return options


def read_def(path, options, design):
    layout = db.Layout()
    try:
        layout.read(path, options)
    except RuntimeError as error:
        raise StreamError("{}: cannot be read: {}".format(path, first_line(error)))
    top = layout.cell(design)
    if top is None or [cell.name for cell in layout.top_cells()] != [design]:
        raise StreamError("{}: not read as the DEF of design {}".format(path, design))
    return layout, top


def check_masters(path, layout, top, offered, sources):
    masters = set()
    for instance in top.each_inst():
        if instance.property(COMPONENT) is not None:
            masters.add(instance.cell_index)
    if not masters:
        raise StreamError("{}: no components".format(path))

    missing = sorted(layout.cell(index).name for index in masters
                     if layout.cell(index).name not in offered or layout.cell(index).is_ghost_cell())
    if missing:
        raise StreamError("{}: no GDS given for {}".format(path, ", ".join(missing)))

    for gds_path, source in sources:
        if abs(source.dbu - layout.dbu) > 1e-9:
            raise StreamError("{}: database unit {:g} um, the DEF is read at {:g} um".format(
                gds_path, source.dbu, layout.dbu))
    return masters


def flatten_vias(layout, top, masters):
    vias = [instance for instance in top.each_inst() if instance.cell_index not in masters]
    for instance in vias:
        instance.flatten()
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            cell.prune_cell()

    for instance in top.each_inst():
        instance.delete_property(COMPONENT)


def write(layout, path):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, partial = tempfile.mkstemp(prefix=".stream", suffix=".gds", dir=folder)
    os.close(handle)
    try:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        layout.write(partial, options)
        os.replace(partial, path)
    finally:
        if os.path.exists(partial):
            os.remove(partial)


def stream(arguments):
    inputs = [arguments.def_path] + arguments.lef + arguments.gds
    if os.path.abspath(arguments.out) in [os.path.abspath(path) for path in inputs]:
        raise StreamError("{}: the output is also an input".format(arguments.out))
    if os.path.exists(arguments.out):
        os.remove(arguments.out)

    design = design_name(arguments.def_path)
    sources, offered = read_leaves(arguments.gds)
    options = reader_options(arguments.lef, sources)
    layout, top = read_def(arguments.def_path, options, design)
    masters = check_masters(arguments.def_path, layout, top, offered, sources)
    flatten_vias(layout, top, masters)
    write(layout, arguments.out)


def main():
    parser = argparse.ArgumentParser(
        prog=NAME,
        usage="%(prog)s --def FILE.def --lef FILE.lef ... --gds FILE.gds ... --out FILE.gds",
        description="Stream a routed DEF to GDS with the leaf cells from their own GDS.")
    parser.add_argument("--def", dest="def_path", required=True, metavar="FILE.def", help="routed DEF")
    parser.add_argument("--lef", action="append", required=True, metavar="FILE.lef",
                        help="technology LEF first, then the site and leaf LEF; repeated")
    parser.add_argument("--gds", action="append", required=True, metavar="FILE.gds",
                        help="GDS of a leaf cell, the cell as its top; repeated")
    parser.add_argument("--out", required=True, metavar="FILE.gds", help="GDS written")
    arguments = parser.parse_args()

    try:
        stream(arguments)
    except (StreamError, OSError) as error:
        print("{}: {}".format(NAME, error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
