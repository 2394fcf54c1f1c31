#!/usr/bin/env python3
"""usage:
    capacitance.py --folder DIR --top CELL --flat CELL --hier NETLIST --flat-netlist NETLIST
                   [--hierarchical NETLIST] [--ground NET ...] [--table OUT] [--summary OUT]
                   [--pairs OUT] [--pending FILE --row KEY]

Pairs the nets of a hierarchical and a flat extraction through their devices
and compares their capacitance. DIR holds the .ext files of the top cell and
every cell below it, and that of the flat cell. Each device of the
hierarchical .ext files is moved into the top cell's coordinates and matched
to the flat device of its type at the same place; nets are paired on the
gates, bodies, sources and drains of the matched devices, and the labels of
the flat nets must agree. NETLIST (hier) is written from the hierarchical
.ext files with ext2spice hierarchy off, so its nets carry instance paths;
the flat netlist is written from the flat .ext file. Each net's capacitance to
the ground nets (VGND and VSUBS unless --ground is given) and each coupling
pair over 0.1 fF on either side are compared: ground within 1% or 0.02 fF,
coupling within 5%. --hierarchical names a netlist written with hierarchy on,
which is compared the same way as a report only. With --pending, a miss must
stand in FILE under KEY, and KEY must not stand there without a miss.
"""

import argparse
import os
import re
import shlex
import sys

GROUND_TOLERANCE = 0.01
GROUND_FLOOR = 0.02e-15
COUPLING_TOLERANCE = 0.05
COUPLING_FLOOR = 0.1e-15

# .ext lines that the pairing does not need
IGNORED = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters", "port", "cap",
           "attr", "resist", "distance", "killnode", "subcap"}
GENERATED = re.compile(r"^[a-z0-9]+_n?\d+_n?\d+#$")


class StudyError(Exception):
    pass


def read(path, what):
    if not os.path.isfile(path):
        raise StudyError("no {} {}".format(what, path))
    with open(path, errors="replace") as stream:
        text = stream.read()
    if not text.strip():
        raise StudyError("{} {} is empty".format(what, path))
    return text


# .ext files

def read_ext(path):
    """uses, merges, devices and nodes of one .ext file."""
    ext = {"uses": [], "merges": [], "devices": [], "nodes": {}, "substrate": None}
    for number, line in enumerate(read(path, "extraction").splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = shlex.split(line)
        except ValueError:
            raise StudyError("{}:{}: unreadable line: {}".format(path, number, line))
        kind = words[0]
        where = "{}:{}".format(path, number)
        if kind in IGNORED:
            continue
        if kind == "use":
            if len(words) != 9 or "[" in words[2]:
                raise StudyError("{}: not 'use CELL INSTANCE a b c d e f': {}".format(where, line))
            ext["uses"].append((words[1], words[2], tuple(integer(value, where) for value in words[3:9])))
        elif kind == "merge":
            if len(words) < 3:
                raise StudyError("{}: a merge needs two nodes: {}".format(where, line))
            ext["merges"].append((words[1], words[2]))
        elif kind in ("node", "substrate"):
            if len(words) < 7:
                raise StudyError("{}: short {} line: {}".format(where, kind, line))
            ext["nodes"][words[1]] = (integer(words[4], where), integer(words[5], where))
            if kind == "substrate":
                ext["substrate"] = words[1]
        elif kind == "device":
            ext["devices"].append(device(words, where, line))
        else:
            raise StudyError("{}: unknown line: {}".format(where, line))
    return ext


def integer(text, where):
    if not re.fullmatch(r"-?\d+", text):
        raise StudyError("{}: '{}' is not a whole number".format(where, text))
    return int(text)


def device(words, where, line):
    """{type, x, y, l, w, body, gate, terminals} of a device line."""
    if len(words) < 7 or words[1] != "msubckt":
        raise StudyError("{}: not an msubckt device: {}".format(where, line))
    model = words[2]
    x, y = integer(words[3], where), integer(words[4], where)
    sizes = {}
    index = 7
    while index < len(words) and re.fullmatch(r"\w+=\S+", words[index]):
        key, value = words[index].split("=", 1)
        sizes[key] = value
        index += 1
    rest = words[index:]
    # body, then each terminal with its length and attributes
    if len(rest) < 4 or (len(rest) - 1) % 3:
        raise StudyError("{}: device terminals not read: {}".format(where, line))
    if "l" not in sizes or "w" not in sizes:
        raise StudyError("{}: device without l and w: {}".format(where, line))
    terminals = [rest[1 + 3 * index] for index in range((len(rest) - 1) // 3)]
    return {"type": model, "x": x, "y": y, "l": integer(sizes["l"], where), "w": integer(sizes["w"], where),
            "body": rest[0], "gate": terminals[0], "channel": terminals[1:], "where": where}


def compose(outer, inner):
    a, b, c, d, e, f = outer
    p, q, r, s, t, u = inner
    return (a * p + b * s, a * q + b * t, a * r + b * u + c, d * p + e * s, d * q + e * t, d * r + e * u + f)


def apply(transform, x, y):
    a, b, c, d, e, f = transform
    return a * x + b * y + c, d * x + e * y + f


def corner(transform, box):
    """lower-left corner of a box after a transform."""
    x0, y0, x1, y1 = box
    points = [apply(transform, x, y) for x, y in ((x0, y0), (x1, y1))]
    return min(point[0] for point in points), min(point[1] for point in points)


class Union:
    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        root = name
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[name] != root:
            self.parent[name], name = root, self.parent[name]
        return root

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def qualified(path, name):
    return "/".join(list(path) + [name])


def hierarchy(folder, top):
    """every device below top with its place in top's coordinates, and the
    union of node names joined by merges"""
    cache = {}
    devices = []
    union = Union()

    def walk(cell, path, transform):
        if cell not in cache:
            cache[cell] = read_ext(os.path.join(folder, cell + ".ext"))
        ext = cache[cell]
        for name in ext["nodes"]:
            union.find(qualified(path, name))
        for first, second in ext["merges"]:
            union.join(qualified(path, first), qualified(path, second))
        for item in ext["devices"]:
            places = []
            # the reported point is the gate's lower-left corner, and the
            # gate lies along either axis, so both boxes are tried
            for box in ((item["x"], item["y"], item["x"] + item["l"], item["y"] + item["w"]),
                        (item["x"], item["y"], item["x"] + item["w"], item["y"] + item["l"])):
                places.append(corner(transform, box))
            devices.append(dict(item, path=path, places=places,
                                nets=[qualified(path, name) for name in [item["gate"], item["body"]] + item["channel"]]))
        for child, instance, use in ext["uses"]:
            walk(child, path + (instance,), compose(transform, use))

    walk(top, (), (1, 0, 0, 0, 1, 0))
    return devices, union


# netlists

def spice_value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise StudyError("{}: '{}' is not a capacitance".format(where, text))
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise StudyError("{}: '{}' has an unknown unit".format(where, text))
    return float(match.group(1)) * scale[suffix]


def netlist(path):
    """subcircuits of a netlist, each {ports, devices, capacitors, instances}."""
    text = re.sub(r"\n\+", " ", read(path, "netlist"))
    cells = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = "{}:{}".format(path, number)
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise StudyError("{}: a .subckt without a name".format(where))
            current = cells.setdefault(words[1], {"ports": words[2:], "devices": [], "capacitors": [],
                                                  "instances": []})
        elif keyword == ".ends":
            current = None
        elif keyword in (".end", ".option", ".options"):
            continue
        elif current is None:
            raise StudyError("{}: a line outside any subcircuit: {}".format(where, line))
        elif keyword.startswith("c"):
            if len(words) < 4:
                raise StudyError("{}: short capacitor line: {}".format(where, line))
            current["capacitors"].append((words[1], words[2], spice_value(words[3], where)))
        elif keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise StudyError("{}: short instance line: {}".format(where, line))
            current["instances"].append((words[0], nets[:-1], nets[-1]))
        else:
            raise StudyError("{}: line not read: {}".format(where, line))
    if current is not None:
        raise StudyError("{}: a .subckt has no .ends".format(path))
    if not cells:
        raise StudyError("{} holds no subcircuit".format(path))
    return cells


def flattened(cells, top):
    """capacitors of top with every subcircuit's nets named by instance path;
    a port of a subcircuit takes the name of the net that it meets"""
    if top not in cells:
        raise StudyError("the netlist has no subcircuit {}".format(top))
    capacitors = []
    names = set()

    def walk(cell, path, outer):
        def name(local):
            return outer.get(local, qualified(path, local))
        for first, second, value in cells[cell]["capacitors"]:
            capacitors.append((name(first), name(second), value))
        for instance, nets, model in cells[cell]["instances"]:
            names.update(name(net) for net in nets)
            if model not in cells:
                continue
            ports = cells[model]["ports"]
            if len(ports) != len(nets):
                raise StudyError("instance {} of {} has {} nets for {} ports".format(instance, model, len(nets), len(ports)))
            # magic writes instances as X followed by the .ext instance name
            walk(model, path + (instance[1:],), {port: name(net) for port, net in zip(ports, nets)})

    walk(top, (), {})
    for first, second, value in capacitors:
        names.update((first, second))
    return capacitors, names


# pairing

def pair_devices(devices, flat_devices):
    at = {}
    for item in flat_devices:
        at.setdefault((item["type"], item["x"], item["y"]), []).append(item)
    pairs = []
    errors = []
    taken = set()
    for item in devices:
        found = {id(match): match for place in item["places"] for match in at.get((item["type"],) + place, [])}
        where = "{} of {} at {} {}".format(item["type"], "/".join(item["path"]) or "the top", *item["places"][0])
        if len(found) != 1:
            errors.append("{}: {} flat devices at its place".format(where, len(found)))
            continue
        match = next(iter(found.values()))
        if id(match) in taken:
            errors.append("{}: its flat device at {} {} is matched twice".format(where, match["x"], match["y"]))
            continue
        taken.add(id(match))
        pairs.append((item, match))
    for item in flat_devices:
        if id(item) not in taken:
            errors.append("flat {} at {} {} matches no device".format(item["type"], item["x"], item["y"]))
    return pairs, errors


def pair_nets(pairs, name_of):
    """hierarchical net -> flat net from the matched devices; gates and
    bodies pair at once, and a source or drain once its other side is known"""
    forward = {}
    backward = {}
    errors = []

    def add(hier, flat, where):
        if forward.get(hier, flat) != flat:
            errors.append("net {} pairs with {} and {} ({})".format(hier, forward[hier], flat, where))
            return
        if backward.get(flat, hier) != hier:
            errors.append("flat net {} pairs with {} and {} ({})".format(flat, backward[flat], hier, where))
            return
        forward[hier] = flat
        backward[flat] = hier

    pending = []
    for item, match in pairs:
        nets = [name_of(net) for net in item["nets"]]
        where = "{} at {} {}".format(item["type"], match["x"], match["y"])
        add(nets[0], match["gate"], where)
        add(nets[1], match["body"], where)
        if len(nets) - 2 != len(match["channel"]):
            errors.append("{}: {} terminals against {}".format(where, len(nets) - 2, len(match["channel"])))
            continue
        pending.append((nets[2:], list(match["channel"]), where))
    while pending:
        left = []
        for hier, flat, where in pending:
            if len(set(hier)) == 1:
                for net in flat:
                    add(hier[0], net, where)
                continue
            known = [index for index, net in enumerate(hier) if net in forward]
            if not known:
                left.append((hier, flat, where))
                continue
            index = known[0]
            if forward[hier[index]] not in flat:
                errors.append("{}: {} pairs with {}, which is not among {}".format(where, hier[index], forward[hier[index]], " ".join(flat)))
                continue
            rest = list(flat)
            rest.remove(forward[hier[index]])
            add(hier[1 - index], rest[0], where)
        if len(left) == len(pending):
            for hier, flat, where in left:
                errors.append("{}: source and drain {} against {} cannot be told apart".format(where, " ".join(hier), " ".join(flat)))
            break
        pending = left
    return forward, errors


def netlist_names(union, names):
    """the netlist's name of each union of node names; every union that the
    netlist uses must appear there under one name"""
    chosen = {}
    errors = []
    for name in names:
        root = union.find(name)
        if root in chosen and chosen[root] != name:
            errors.append("one net is {} and {} in the hierarchical netlist".format(chosen[root], name))
        chosen[root] = name
    return chosen, errors


# comparison

def totals(capacitors, rename, ground):
    """ground capacitance of each net, capacitance of each pair of nets
    that are not ground, and the total of each ground net"""
    to_ground = {}
    coupling = {}
    total = {}
    for first, second, value in capacitors:
        first, second = rename(first), rename(second)
        if first == second:
            continue
        for net in (first, second):
            if net in ground:
                total[net] = total.get(net, 0.0) + value
        if first in ground and second in ground:
            continue
        if first in ground or second in ground:
            net = second if first in ground else first
            to_ground[net] = to_ground.get(net, 0.0) + value
            continue
        key = tuple(sorted((first, second)))
        coupling[key] = coupling.get(key, 0.0) + value
    return to_ground, coupling, total


def ground_miss(hier, flat):
    return abs(hier - flat) > GROUND_FLOOR and abs(hier - flat) > GROUND_TOLERANCE * abs(flat)


def coupling_miss(hier, flat):
    return abs(hier - flat) > COUPLING_TOLERANCE * abs(flat)


def compare(hier_caps, flat_caps, nets, ground, hier_name):
    """rows of (kind, flat name, hierarchical name, hier, flat, missed): the
    ground capacitance of every net, the total of each ground net, and every
    coupling pair over the floor on either side"""
    rows = []
    for net in sorted(nets):
        hier, flat = hier_caps[0].get(net, 0.0), flat_caps[0].get(net, 0.0)
        rows.append(("ground", net, hier_name(net), hier, flat, ground_miss(hier, flat)))
    for net in sorted(ground):
        hier, flat = hier_caps[2].get(net, 0.0), flat_caps[2].get(net, 0.0)
        rows.append(("total", net, hier_name(net), hier, flat, ground_miss(hier, flat)))
    for key in sorted(set(hier_caps[1]) | set(flat_caps[1])):
        hier, flat = hier_caps[1].get(key, 0.0), flat_caps[1].get(key, 0.0)
        if max(hier, flat) <= COUPLING_FLOOR:
            continue
        rows.append(("coupling", " ".join(key), " ".join(hier_name(net) for net in key), hier, flat,
                     coupling_miss(hier, flat)))
    return rows


def difference(hier, flat):
    if flat:
        return "{:+.1f}%".format(100.0 * (hier - flat) / flat)
    return "new" if hier else "0"


def table_lines(rows):
    lines = ["{:<9} {:<30} {:<50} {:>10} {:>10} {:>8} {}".format(
        "kind", "flat net or pair", "hierarchical net or pair", "hier (fF)", "flat (fF)", "change", "verdict")]
    for kind, name, hier_name, hier, flat, missed in rows:
        lines.append("{:<9} {:<30} {:<50} {:>10.4f} {:>10.4f} {:>8} {}".format(
            kind, name, hier_name, hier * 1e15, flat * 1e15, difference(hier, flat), "miss" if missed else "pass"))
    return lines


def worst(rows, kinds, key, count=5):
    chosen = [row for row in rows if row[0] in kinds]
    chosen.sort(key=key)
    return chosen[:count]


def summary_lines(rows, title):
    lines = [title] if title else []
    for kind, words in (("ground", "ground capacitance of a net"), ("total", "total capacitance of a ground net"),
                        ("coupling", "coupling pair over 0.1 fF")):
        chosen = [row for row in rows if row[0] == kind]
        missed = [row for row in chosen if row[5]]
        lines.append("{}: {} compared, {} missed".format(words, len(chosen), len(missed)))
    by_size = worst(rows, ("ground", "total", "coupling"), lambda row: -abs(row[3] - row[4]))
    # shares of figures under the ground floor say little, so they are left out
    sized = [row for row in rows if abs(row[4]) > GROUND_FLOOR]
    by_share = worst(sized, ("ground", "total", "coupling"), lambda row: -abs(row[3] - row[4]) / abs(row[4]))
    lines += ["", "largest differences in fF:"] + table_lines(by_size)[1:]
    lines += ["", "largest differences in per cent:"] + table_lines(by_share)[1:]
    missed = [row for row in rows if row[5]]
    lines += ["", "misses:" if missed else "misses: none"] + table_lines(missed)[1:]
    return lines


def pending_check(path, key, misses):
    text = read(path, "pending list")
    listed = any(line.split()[:1] == [key] for line in text.splitlines())
    if misses and not listed:
        return "{} misses, and {} does not stand in {}".format(misses, key, path)
    if not misses and listed:
        return "{} stands in {} with no miss: remove the row".format(key, path)
    return None


def study(arguments):
    ground = set(arguments.ground or ["VGND", "VSUBS"])
    devices, union = hierarchy(arguments.folder, arguments.top)
    flat_ext = read_ext(os.path.join(arguments.folder, arguments.flat + ".ext"))
    if not devices:
        raise StudyError("the hierarchy below {} holds no device".format(arguments.top))

    hier_cells = netlist(arguments.hier)
    hier_capacitors, hier_names = flattened(hier_cells, arguments.top)
    for item in hier_cells[arguments.top]["instances"]:
        hier_names.update(item[1])
    chosen, errors = netlist_names(union, hier_names)

    def name_of(net):
        return chosen.get(union.find(net), union.find(net))

    pairs, device_errors = pair_devices(devices, flat_ext["devices"])
    errors += device_errors
    forward, net_errors = pair_nets(pairs, name_of)
    errors += net_errors

    flat_cells = netlist(arguments.flat_netlist)
    flat_capacitors, flat_names = flattened(flat_cells, arguments.flat)
    for item in flat_cells[arguments.flat]["instances"]:
        flat_names.update(item[1])

    # every net of each side pairs with exactly one of the other
    backward = {flat: hier for hier, flat in forward.items()}
    for name in sorted(hier_names):
        if name not in forward:
            errors.append("net {} of the hierarchical netlist pairs with no flat net".format(name))
    for name in sorted(flat_names):
        if name not in backward:
            place = flat_ext["nodes"].get(name)
            errors.append("flat net {}{} pairs with no hierarchical net".format(
                name, " at {} {}".format(*place) if place else ""))

    # labels of the flat side must name the same net on the other
    members = {}
    for name in union.parent:
        members.setdefault(union.find(name), set()).add(name)
    for flat, hier in backward.items():
        if GENERATED.match(flat):
            continue
        if flat not in members.get(union.find(hier), {hier}) and flat != hier:
            errors.append("flat net {} pairs with {}, which does not carry that label".format(flat, hier))

    if errors:
        for line in errors[:40]:
            print("capacitance: " + line)
        if len(errors) > 40:
            print("capacitance: {} more".format(len(errors) - 40))
        raise StudyError("{} nets or devices do not pair".format(len(errors)))

    ground_flat = ground & set(flat_names)

    def to_flat(net):
        return forward.get(net, net)

    hier_caps = totals(hier_capacitors, to_flat, ground_flat)
    flat_caps = totals(flat_capacitors, lambda net: net, ground_flat)
    rows = compare(hier_caps, flat_caps, set(flat_names) - ground_flat, ground_flat, lambda net: backward.get(net, "-"))
    title = "Capacitance of the read-back core, hierarchical ext2spice hierarchy off against flat, written by\n" \
            "inlat/capacitance.py (make capacitance): {} devices and {} nets paired, ground nets {}.".format(
                len(pairs), len(forward), " ".join(sorted(ground_flat)))
    lines = summary_lines(rows, title)

    detail = []
    if arguments.hierarchical:
        on_cells = netlist(arguments.hierarchical)
        on_capacitors, on_names = flattened(on_cells, arguments.top)

        def on_flat(net):
            return forward.get(name_of(net), net)
        on_rows = compare(totals(on_capacitors, on_flat, ground_flat), flat_caps, set(flat_names) - ground_flat,
                          ground_flat, lambda net: backward.get(net, "-"))
        unknown = sorted(name for name in on_names if forward.get(name_of(name)) is None)
        lines += ["", "Report only: the same hierarchical .ext files written with hierarchy on, whose parasitic"
                      " netlist is for connectivity only and never simulated."]
        if unknown:
            lines.append("{} of its nets pair with no flat net, for example {}".format(len(unknown), " ".join(unknown[:5])))
        on_lines = summary_lines(on_rows, "")
        lines += on_lines[:on_lines.index("misses:") if "misses:" in on_lines else len(on_lines)]
        named = [row for row in on_rows if row[0] != "coupling" and not GENERATED.match(row[1])]
        lines += ["nets with labels:"] + table_lines(named)[1:]
        detail = ["", "hierarchy on, every compared net and pair:"] + table_lines(on_rows)

    misses = sum(1 for row in rows if row[5])
    if arguments.pairs:
        with open(arguments.pairs, "w") as stream:
            stream.write("".join("{} {}\n".format(hier, flat) for hier, flat in sorted(forward.items())))
    if arguments.table:
        with open(arguments.table, "w") as stream:
            stream.write("\n".join(table_lines(rows) + [""] + lines + detail) + "\n")
    if arguments.summary:
        with open(arguments.summary, "w") as stream:
            stream.write("\n".join(lines).rstrip("\n") + "\n")
    print("\n".join(lines[:lines.index("largest differences in fF:")]))
    print("capacitance: {} devices, {} nets paired; {} of {} compared figures missed".format(
        len(pairs), len(forward), misses, len(rows)))
    if arguments.pending:
        problem = pending_check(arguments.pending, arguments.row, misses)
        if problem:
            raise StudyError(problem)
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="capacitance.py")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--flat", required=True)
    parser.add_argument("--hier", required=True)
    parser.add_argument("--flat-netlist", required=True)
    parser.add_argument("--hierarchical")
    parser.add_argument("--ground", action="append")
    parser.add_argument("--table")
    parser.add_argument("--summary")
    parser.add_argument("--pairs")
    parser.add_argument("--pending")
    parser.add_argument("--row", default="plan:miss:capacitance")
    arguments = parser.parse_args(argv)
    try:
        return study(arguments)
    except StudyError as error:
        print("capacitance: FAIL, {}".format(error))
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
