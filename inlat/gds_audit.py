#!/usr/bin/env python3
"""usage:
    gds_audit.py digest [--list OUT] FILE.gds ...
    gds_audit.py labels --symbols FOLDER [--skip PATTERN ...] FILE.gds
    gds_audit.py scan --log READ.log --folder FOLDER --top CELL
                      [--rows CELL ...] [--leaves CELL ...]

digest fails when one structure name carries two different contents in the
files given. labels fails when a label of a leaf is not a port of the leaf's
xschem symbol FOLDER/NAME/NAME.sym; structures whose names match a --skip
pattern (the via cells) are not leaves. scan reads the log and the .mag files
of a read-back.
"""

import argparse
import fnmatch
import hashlib
import os
import re
import struct
import sys

RECORDS = {
    0x00: "HEADER", 0x01: "BGNLIB", 0x02: "LIBNAME", 0x03: "UNITS", 0x04: "ENDLIB",
    0x05: "BGNSTR", 0x06: "STRNAME", 0x07: "ENDSTR", 0x08: "BOUNDARY", 0x09: "PATH",
    0x0A: "SREF", 0x0B: "AREF", 0x0C: "TEXT", 0x0D: "LAYER", 0x0E: "DATATYPE",
    0x0F: "WIDTH", 0x10: "XY", 0x11: "ENDEL", 0x12: "SNAME", 0x13: "COLROW",
    0x15: "NODE", 0x16: "TEXTTYPE", 0x17: "PRESENTATION", 0x19: "STRING",
    0x1A: "STRANS", 0x1B: "MAG", 0x1C: "ANGLE", 0x1F: "REFLIBS", 0x20: "FONTS",
    0x21: "PATHTYPE", 0x22: "GENERATIONS", 0x23: "ATTRTABLE", 0x26: "ELFLAGS",
    0x27: "ELKEY", 0x2A: "NODETYPE", 0x2B: "PROPATTR", 0x2C: "PROPVALUE",
    0x2D: "BOX", 0x2E: "BOXTYPE", 0x2F: "PLEX", 0x30: "BGNEXTN", 0x31: "ENDEXTN",
    0x37: "STRCLASS", 0x38: "RESERVED", 0x39: "FORMAT", 0x3A: "MASK", 0x3B: "ENDMASKS",
    0x3C: "LIBDIRSIZE", 0x3D: "SRFNAME", 0x3E: "LIBSECUR",
}
ELEMENTS = {"BOUNDARY", "PATH", "SREF", "AREF", "TEXT", "NODE", "BOX"}


class AuditError(Exception):
    pass


def real8(data):
    if data == b"\0" * 8:
        return 0.0
    sign = -1.0 if data[0] & 0x80 else 1.0
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:], "big") / float(1 << 56)
    return sign * mantissa * 16.0 ** exponent


def decode(kind, data):
    if kind == 0:
        return ()
    if kind == 1:
        return (int.from_bytes(data[:2], "big"),)
    if kind == 2:
        return struct.unpack(">{}h".format(len(data) // 2), data)
    if kind == 3:
        return struct.unpack(">{}i".format(len(data) // 4), data)
    if kind == 5:
        return tuple(real8(data[i:i + 8]) for i in range(0, len(data), 8))
    if kind == 6:
        return (data.rstrip(b"\0").decode("latin-1"),)
    raise AuditError("data type {} is not read".format(kind))


def raw_records(path):
    """(name, kind, record bytes) of every record, with clear failures on a
    bad file."""
    if not os.path.isfile(path):
        raise AuditError("{}: no such file".format(path))
    with open(path, "rb") as stream:
        data = stream.read()
    position = 0
    first = True
    while True:
        if position + 4 > len(data):
            raise AuditError("{}: cut short at byte {} before ENDLIB".format(path, position))
        length, number, kind = struct.unpack(">HBB", data[position:position + 4])
        name = RECORDS.get(number)
        if first and (number != 0x00 or length != 6):
            raise AuditError("{}: not a GDS file (no HEADER record at its start)".format(path))
        first = False
        if length < 4 or length % 2:
            raise AuditError("{}: bad record length {} at byte {}".format(path, length, position))
        if name is None:
            raise AuditError("{}: unknown record 0x{:02x} at byte {}".format(path, number, position))
        if position + length > len(data):
            raise AuditError("{}: cut short inside {} at byte {}".format(path, name, position))
        yield name, kind, data[position:position + length]
        position += length
        if name == "ENDLIB":
            return


def records(path):
    """(name, values) of every record."""
    for name, kind, raw in raw_records(path):
        yield name, decode(kind, raw[4:])


def ring(points):
    """A closed polygon, from its lowest point and in its lesser direction."""
    if len(points) > 1 and points[0] == points[-1]:
        points = points[:-1]
    if not points:
        return ()
    start = points.index(min(points))
    forward = points[start:] + points[:start]
    backward = [forward[0]] + forward[:0:-1]
    return tuple(min(forward, backward))


def element_text(kind, fields):
    parts = [kind]
    for name, values in fields:
        if name == "XY":
            points = [tuple(values[i:i + 2]) for i in range(0, len(values), 2)]
            if kind in ("BOUNDARY", "BOX"):
                points = ring(points)
            parts.append("XY " + " ".join("{},{}".format(*point) for point in points))
        else:
            parts.append("{} {}".format(name, " ".join(repr(value) for value in values)))
    return "; ".join(parts)


def structures(path):
    """(name, digest, element count, labels, units) of each structure of one
    file, in the order written."""
    result = []
    units = None
    structure = None
    element = None
    for name, values in records(path):
        if name == "UNITS":
            units = values
        elif name == "BGNSTR":
            structure = {"name": None, "elements": [], "labels": []}
        elif name == "STRNAME":
            if structure is None:
                raise AuditError("{}: STRNAME outside a structure".format(path))
            structure["name"] = values[0]
        elif name in ELEMENTS:
            if structure is None or element is not None:
                raise AuditError("{}: {} out of place in {}".format(path, name, structure and structure["name"]))
            element = (name, [])
        elif name == "ENDEL":
            if element is None:
                raise AuditError("{}: ENDEL with no element".format(path))
            kind, fields = element
            structure["elements"].append(element_text(kind, fields))
            if kind == "TEXT":
                structure["labels"].append(dict(fields))
            element = None
        elif name == "ENDSTR":
            if structure is None or structure["name"] is None or element is not None:
                raise AuditError("{}: ENDSTR out of place".format(path))
            if units is None:
                raise AuditError("{}: no UNITS record before {}".format(path, structure["name"]))
            body = "UNITS {!r}\n".format(units[1]) + "\n".join(sorted(structure["elements"]))
            digest = hashlib.sha256(body.encode()).hexdigest()[:16]
            result.append((structure["name"], digest, len(structure["elements"]), structure["labels"], units))
            structure = None
        elif element is not None:
            element[1].append((name, values))
    if structure is not None:
        raise AuditError("{}: structure {} has no ENDSTR".format(path, structure["name"]))
    return result


def digest(arguments):
    listing = []
    seen = {}
    problems = []
    for path in arguments.files:
        for index, (name, value, count, _, _) in enumerate(structures(path)):
            listing.append("{} {} {} {}".format(name, value, count, path))
            where = "{} (structure {})".format(path, index + 1)
            contents = seen.setdefault(name, {})
            if value not in contents:
                if contents:
                    first = next(iter(contents.values()))
                    problems.append("digest: {} has two contents: {} in {} and {} in {}".format(
                        name, next(iter(contents)), first, value, where))
                contents[value] = where
    if arguments.list:
        with open(arguments.list, "w") as stream:
            stream.write("\n".join(listing) + "\n")
    names = len(seen)
    copies = len(listing)
    for problem in problems:
        print(problem)
    if problems:
        print("digest: FAIL, {} of {} names carry more than one content".format(
            sum(1 for contents in seen.values() if len(contents) > 1), names))
        return 1
    print("digest: pass, {} structures under {} names in {} files".format(copies, names, len(arguments.files)))
    return 0


def symbol_ports(path):
    with open(path) as stream:
        text = stream.read()
    ports = set()
    for attributes in re.findall(r"^B 5 [^{]*\{([^}]*)\}", text, re.M):
        found = re.search(r"(?:^|\s)name=(\S+)", attributes)
        if found:
            ports.add(found.group(1))
    return ports


def labels(arguments):
    problems = []
    leaves = 0
    checked = 0
    for name, _, _, texts, units in structures(arguments.file):
        if any(fnmatch.fnmatchcase(name, pattern) for pattern in arguments.skip):
            continue
        leaves += 1
        path = os.path.join(arguments.symbols, name, name + ".sym")
        if not os.path.isfile(path):
            problems.append("labels: {} has no symbol {}".format(name, path))
            continue
        ports = symbol_ports(path)
        micron = units[1] / 1e-6
        for text in texts:
            checked += 1
            string = text.get("STRING", ("",))[0]
            layer = "{}/{}".format(text.get("LAYER", ("?",))[0], text.get("TEXTTYPE", ("?",))[0])
            x, y = text.get("XY", (0, 0))[:2]
            if string not in ports:
                problems.append("labels: {}: label {} on {} at ({:.3f}, {:.3f}) um is not a port of {}".format(
                    name, string, layer, x * micron, y * micron, path))
    for problem in problems:
        print(problem)
    if problems:
        print("labels: FAIL, {} problems".format(len(problems)))
        return 1
    if leaves == 0:
        print("labels: FAIL, {} holds no leaf".format(arguments.file))
        return 1
    print("labels: pass, {} labels in {} leaves".format(checked, leaves))
    return 0


def scan(arguments):
    problems = []
    if not os.path.isfile(arguments.log):
        raise AuditError("{}: no such file".format(arguments.log))
    with open(arguments.log, errors="replace") as stream:
        log = stream.read().splitlines()

    # settings, the end of the read and Magic's own messages
    settings = [line for line in log if line.startswith("readback settings:")]
    if not settings:
        problems.append("scan: the log has no readback settings line")
    else:
        found = dict(re.findall(r"(\w+)=(\S+)", settings[-1]))
        if found.get("noduplicates") not in ("1", "yes", "true"):
            problems.append("scan: gds noduplicates was not set: {}".format(settings[-1]))
        if found.get("ordering") not in ("0", "no", "false"):
            problems.append("scan: gds ordering was not off: {}".format(settings[-1]))
    if not any(line.startswith("readback finished") for line in log):
        problems.append("scan: the read did not finish")
    skipped = 0
    for line in log:
        if line.startswith("readback "):
            continue
        note = re.match(r"Note:\s+cell (\S+) already existed before reading GDS\.$", line)
        if note:
            if note.group(1) in arguments.leaves:
                skipped += 1
            else:
                problems.append("scan: {} is not a leaf but was skipped as existing: {}".format(note.group(1), line))
        elif re.search(r"already defined|duplicate|already existed|^Error", line, re.I):
            problems.append("scan: {}".format(line))

    # cells of the result
    if not os.path.isdir(arguments.folder):
        raise AuditError("{}: no such folder".format(arguments.folder))
    cells = sorted(name[:-4] for name in os.listdir(arguments.folder) if name.endswith(".mag"))
    allowed = set(arguments.leaves) | set(arguments.rows) | {arguments.top}
    if arguments.top not in cells:
        problems.append("scan: the core {} was not saved".format(arguments.top))
    for cell in cells:
        if cell not in allowed:
            problems.append("scan: cell {} is not a leaf, a row or the core".format(cell))
        with open(os.path.join(arguments.folder, cell + ".mag"), errors="replace") as stream:
            for used in re.findall(r"^use (\S+)", stream.read(), re.M):
                if used not in cells:
                    problems.append("scan: {} uses {}, which was not saved".format(cell, used))
    for problem in sorted(set(problems), key=problems.index):
        print(problem)
    if problems:
        print("scan: FAIL")
        return 1
    print("scan: pass, {} cells ({} leaves, {} rows and the core), {} copies skipped as existing leaves".format(
        len(cells), sum(1 for cell in cells if cell in arguments.leaves),
        sum(1 for cell in cells if cell in arguments.rows), skipped))
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="gds_audit.py")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("digest")
    command.add_argument("--list")
    command.add_argument("files", nargs="+")
    command = commands.add_parser("labels")
    command.add_argument("--symbols", required=True)
    command.add_argument("--skip", action="append", default=[])
    command.add_argument("file")
    command = commands.add_parser("scan")
    command.add_argument("--log", required=True)
    command.add_argument("--folder", required=True)
    command.add_argument("--top", required=True)
    command.add_argument("--rows", nargs="*", default=[])
    command.add_argument("--leaves", nargs="*", default=[])
    arguments = parser.parse_args(argv)
    try:
        return {"digest": digest, "labels": labels, "scan": scan}[arguments.command](arguments)
    except (AuditError, OSError, UnicodeDecodeError) as error:
        print("{}: FAIL, {}".format(arguments.command, error))
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
