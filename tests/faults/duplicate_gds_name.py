# Deliberate test bug: a copy of the read driver inlat__rdrv_1 is written into
# the leaf library GDS under the name inlat__latch_1, just before the true
# latch, so the library holds two different structures of that name. Magic
# keeps the first definition of a name, so the read-back core is built from
# read drivers where its latches belong.
import os
import struct
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "inlat"))
from gds_audit import raw_records

LIBRARY = "build/readback/inlat_leaves.gds"
FOREIGN = "inlat__rdrv_1"
NAME = "inlat__latch_1"


def name_record(name):
    text = name.encode()
    if len(text) % 2:
        text += b"\0"
    return struct.pack(">HBB", len(text) + 4, 0x06, 0x06) + text


def main():
    records = [(name, raw) for name, _, raw in raw_records(LIBRARY)]
    starts = {}
    start = None
    for index, (name, raw) in enumerate(records):
        if name == "BGNSTR":
            start = index
        elif name == "STRNAME":
            starts.setdefault(raw[4:].rstrip(b"\0").decode(), start)
    if FOREIGN not in starts or NAME not in starts:
        sys.exit("duplicate_gds_name: {} lacks {} or {}".format(LIBRARY, FOREIGN, NAME))
    first = starts[FOREIGN]
    last = next(index for index in range(first, len(records)) if records[index][0] == "ENDSTR")
    copy = [name_record(NAME) if name == "STRNAME" else raw for name, raw in records[first:last + 1]]
    raws = [raw for _, raw in records]
    before = starts[NAME]
    with open(LIBRARY, "wb") as stream:
        stream.write(b"".join(raws[:before] + copy + raws[before:]))


main()
