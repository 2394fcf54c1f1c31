#!/usr/bin/env python3
"""usage:
    extraction.py feedback --folder DIR --explanations FILE --cells CELL ...
                           [--report OUT] [--summary OUT]
    extraction.py netgen [--cells [--empty CELL]... [--netlist FILE]] OUT ...

feedback reads DIR/feedback/CELL.feedback and DIR/CELL.ext of each cell. An
explanation line is "CELL DEVICE X Y REASON", with X and Y the device's place
in the cell's .ext. netgen reads the output files of netgen's lvs; with
--cells every subcircuit must match as a cell, and only the cells named by
--empty, which must hold no device in FILE, may be flattened.
"""

import argparse
import os
import re
import sys

ENTRY = re.compile(r'box (-?\d+) (-?\d+) (-?\d+) (-?\d+)\nfeedback add "((?:[^"\\]|\\.)*)" (\w+)\n')
MISSING_ONE = re.compile(r"device missing 1 terminal(;|$)")

# extraction messages that magic gives as feedback
ERRORS = [
    re.compile(r"device missing \d+ terminals"),
    re.compile(r'Label ".*" attached to more than one unconnected node'),
    re.compile(r"Illegal overlap"),
    re.compile(r"Could not determine (device|resistor) boundary"),
    re.compile(r"Device parameters do not match any extraction model"),
    re.compile(r"No matching extraction type for device"),
    re.compile(r"Can't find terminal"),
    re.compile(r"Resistor has \d+ terminals"),
]


class StudyError(Exception):
    pass


def read(path, what):
    if not os.path.isfile(path):
        raise StudyError("no {} {}".format(what, path))
    with open(path, errors="replace") as stream:
        return stream.read()


def entries(path):
    """(box, text) of each feedback entry, and the lines that are not one."""
    text = read(path, "feedback file")
    found = []
    strange = []
    position = 0
    while position < len(text):
        match = ENTRY.match(text, position)
        if match:
            box = tuple(int(value) for value in match.group(1, 2, 3, 4))
            message = match.group(5).replace('\\"', '"').replace("\n", " ")
            found.append((box, message))
            position = match.end()
            continue
        end = text.find("\n", position)
        end = len(text) if end < 0 else end
        if text[position:end].strip():
            strange.append(text[position:end])
        position = end + 1
    return found, strange


def devices(path):
    """(type, x, y) of every device of an .ext file."""
    text = read(path, "extraction")
    return [(kind, int(x), int(y)) for kind, x, y in
            re.findall(r"^device \S+ (\S+) (-?\d+) (-?\d+) ", text, re.M)]


def explanations(path):
    found = []
    for number, line in enumerate(read(path, "file of explanations").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 4)
        if len(words) < 5 or not re.fullmatch(r"-?\d+", words[2]) or not re.fullmatch(r"-?\d+", words[3]):
            raise StudyError("{}:{}: not CELL DEVICE X Y REASON: {}".format(path, number, line))
        found.append((words[0], words[1], int(words[2]), int(words[3]), words[4]))
    return found


def feedback(arguments):
    explained = explanations(arguments.explanations)
    used = set()
    rows = []
    details = []
    failed = False
    for cell in arguments.cells:
        counts = {"entries": 0, "errors": 0, "explained": 0, "unexplained": 0, "unrecognised": 0}
        try:
            found, strange = entries(os.path.join(arguments.folder, "feedback", cell + ".feedback"))
            cell_devices = devices(os.path.join(arguments.folder, cell + ".ext"))
        except StudyError as error:
            details.append("{}: FAIL, {}".format(cell, error))
            rows.append((cell, "missing", counts))
            failed = True
            continue
        counts["entries"] = len(found)
        for line in strange:
            counts["unrecognised"] += 1
            details.append("{}: line not recognised: {}".format(cell, line))
        for box, message in found:
            where = "({} {} {} {})".format(*box)
            if MISSING_ONE.match(message):
                inside = [device for device in cell_devices
                          if box[0] <= device[1] <= box[2] and box[1] <= device[2] <= box[3]]
                reasons = [(index, entry) for index, entry in enumerate(explained)
                           for device in inside
                           if entry[:4] == (cell, device[0], device[1], device[2])]
                if reasons:
                    counts["explained"] += 1
                    used.update(index for index, _ in reasons)
                    details.append("{}: explained at {}: {} ({})".format(cell, where, message, reasons[0][1][4]))
                else:
                    counts["unexplained"] += 1
                    named = ", ".join("{} at {} {}".format(*device) for device in inside) or "no device"
                    details.append("{}: unexplained at {}: {} ({})".format(cell, where, message, named))
            elif any(pattern.search(message) for pattern in ERRORS):
                counts["errors"] += 1
                details.append("{}: error at {}: {}".format(cell, where, message))
            else:
                counts["unrecognised"] += 1
                details.append("{}: message not recognised at {}: {}".format(cell, where, message))
        verdict = "fail" if counts["errors"] or counts["unexplained"] or counts["unrecognised"] else "pass"
        failed = failed or verdict == "fail"
        rows.append((cell, verdict, counts))
    for index, entry in enumerate(explained):
        if index not in used:
            failed = True
            details.append("{}: explanation of {} at {} {} matches no missing terminal".format(*entry[:4]))

    keys = ["entries", "errors", "explained", "unexplained", "unrecognised"]
    header = "{:<26} {:>8} " + " ".join("{:>12}" for _ in keys)
    lines = [header.format("cell", "verdict", *keys)]
    for cell, verdict, counts in rows:
        lines.append(header.format(cell, verdict, *(counts[key] for key in keys)))
    totals = {key: sum(counts[key] for _, _, counts in rows) for key in keys}
    lines.append(header.format("total", "fail" if failed else "pass", *(totals[key] for key in keys)))
    table = "\n".join(lines + [""] + details) + "\n"
    if arguments.report:
        with open(arguments.report, "w") as stream:
            stream.write(table)
    if arguments.summary:
        with open(arguments.summary, "w") as stream:
            stream.write("Feedback of the extraction of the read-back core, written by inlat/extraction.py feedback\n"
                         "(make feedback-report).\n\n" + "\n".join(lines) + "\n")
    print(table, end="")
    print("feedback: {}".format("FAIL" if failed else "pass"))
    return 1 if failed else 0


def empty_cells(path, cells):
    """Fails unless each cell is a subcircuit of the netlist with no element."""
    text = re.sub(r"\n\+", " ", read(path, "netlist"))
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1]
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current].append(words[0])
    for cell in cells:
        if cell not in found:
            raise StudyError("{} has no subcircuit {}".format(path, cell))
        if found[cell]:
            raise StudyError("{} holds {} in {}, so it is no empty cell".format(cell, found[cell][0], path))


def cell_faults(text, empty):
    """What keeps each subcircuit of a netgen output from matching as a cell."""
    faults = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Netlists ") and line != "Netlists match uniquely.":
            faults.append(line)
        elif line.startswith("Cell pin lists") and line != "Cell pin lists are equivalent.":
            faults.append(line)
        elif re.match(r"Device classes .* are not equivalent", line):
            faults.append(line)
    for cell in re.findall(r"Flattening non-matched subcircuits (\S+)", text):
        faults.append("flattened {}".format(cell))
    for cell in re.findall(r"Flattening unmatched subcell (\S+) ", text):
        if cell not in empty:
            faults.append("flattened {}".format(cell))
    return list(dict.fromkeys(faults))


def netgen(arguments):
    if arguments.empty and not arguments.netlist:
        raise StudyError("--empty needs the --netlist that shows the cells hold no device")
    if arguments.empty:
        empty_cells(arguments.netlist, arguments.empty)
    failed = False
    for path in arguments.outputs:
        try:
            text = read(path, "netgen output")
        except StudyError as error:
            print("netgen: {}: FAIL, {}".format(path, error))
            failed = True
            continue
        final = re.search(r"^Final result:\s*(.*?)\n\.?\s*$", text, re.M | re.S)
        flattened = sorted(set(re.findall(r"Flattening non-matched subcircuits (\S+) ", text)))
        note = " (netgen flattened {} for not matching)".format(", ".join(flattened)) if flattened else ""
        faults = cell_faults(text, arguments.empty) if arguments.cells else []
        if final is None:
            print("netgen: {}: FAIL, no final result; the output is cut short or not netgen's".format(path))
            failed = True
        elif " ".join(final.group(1).split()) != "Circuits match uniquely.":
            print("netgen: {}: FAIL, {}".format(path, " ".join(final.group(1).split())))
            failed = True
        elif faults:
            print("netgen: {}: FAIL, not every cell matched: {}".format(path, "; ".join(faults)))
            failed = True
        elif arguments.cells:
            kept = sorted(set(re.findall(r"Flattening unmatched subcell (\S+) ", text)))
            print("netgen: {}: match, every cell{}".format(
                path, " (flattened {}, which {} no device)".format(", ".join(kept), "holds" if len(kept) == 1 else "hold")
                if kept else ""))
        else:
            print("netgen: {}: match{}".format(path, note))
    return 1 if failed else 0


def main(argv):
    parser = argparse.ArgumentParser(prog="extraction.py")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("feedback")
    command.add_argument("--folder", required=True)
    command.add_argument("--explanations", required=True)
    command.add_argument("--cells", nargs="+", required=True)
    command.add_argument("--report")
    command.add_argument("--summary")
    command = commands.add_parser("netgen")
    command.add_argument("--cells", action="store_true")
    command.add_argument("--empty", action="append", default=[])
    command.add_argument("--netlist")
    command.add_argument("outputs", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        return {"feedback": feedback, "netgen": netgen}[arguments.command](arguments)
    except StudyError as error:
        print("{}: FAIL, {}".format(arguments.command, error))
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
