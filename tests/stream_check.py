# usage: stream_check.py OUT.gds ITEM ...
# an ITEM is leaf=FILE.gds, covers=LAYER/DATATYPE:X1,Y1,X2,Y2 (um) or
# text=LAYER/DATATYPE:STRING. covers and text look at the top cell's own
# shapes only, not at those of the leaf cells
import sys

import klayout.db as db


def layer_numbers(layout, cell):
    numbers = set()
    for index in layout.layer_indexes():
        if not cell.begin_shapes_rec(index).at_end():
            info = layout.get_info(index)
            numbers.add((info.layer, info.datatype))
    return numbers


def flat(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return 0, db.Region(), []
    count = sum(1 for _ in cell.begin_shapes_rec(index))
    texts = sorted(str(text) for text in db.Texts(cell.begin_shapes_rec(index)))
    return count, db.Region(cell.begin_shapes_rec(index)), texts


def compare_leaf(layout, path):
    source = db.Layout()
    source.read(path)
    drawn = source.top_cell()
    cell = layout.cell(drawn.name)
    if cell is None:
        return "leaf {} missing".format(drawn.name)
    differing = []
    for number in sorted(layer_numbers(layout, cell) | layer_numbers(source, drawn)):
        count, region, texts = flat(layout, cell, number)
        drawn_count, drawn_region, drawn_texts = flat(source, drawn, number)
        if count != drawn_count or texts != drawn_texts or not (region ^ drawn_region).is_empty():
            differing.append("{}/{}".format(*number))
    if differing:
        return "leaf {} differs on {}".format(drawn.name, " ".join(differing))
    return "leaf {} equal".format(drawn.name)


def own_layer(layout, top, spec):
    layer, datatype = (int(value) for value in spec.split("/"))
    index = layout.find_layer(layer, datatype)
    return None if index is None else top.shapes(index)


def main(arguments):
    layout = db.Layout()
    layout.read(arguments[0])
    top = layout.top_cell()
    print("top", top.name)
    print("cells", " ".join(sorted(cell.name for cell in layout.each_cell())))
    print("children", " ".join(sorted(layout.cell(index).name for index in top.each_child_cell())))
    for line in sorted("instance {} {}".format(instance.cell.name, instance.dtrans) for instance in top.each_inst()):
        print(line)

    for item in arguments[1:]:
        kind, value = item.split("=", 1)
        if kind == "leaf":
            print(compare_leaf(layout, value))
        elif kind == "covers":
            spec, corners = value.split(":")
            shapes = own_layer(layout, top, spec)
            box = db.Region(db.DBox(*(float(corner) for corner in corners.split(","))).to_itype(layout.dbu))
            found = shapes is not None and (box - db.Region(shapes)).is_empty()
            print("covers {} {} {}".format(spec, corners, "yes" if found else "no"))
        elif kind == "text":
            spec, string = value.split(":", 1)
            shapes = own_layer(layout, top, spec)
            found = shapes is not None and any(text.string == string for text in db.Texts(shapes))
            print("text {} {} {}".format(spec, string, "yes" if found else "no"))
        else:
            sys.exit("check.py: unknown item {}".format(item))


if __name__ == "__main__":
    main(sys.argv[1:])
