# Deliberate test bug: a copy of the read driver inlat__rdrv_1 is written into
# the leaf library GDS under the name inlat__latch_1, just before the true
# latch, so the library holds two different structures of that name. Magic
# keeps the first definition of a name, so the read-back core is built from
# read drivers where its latches belong.
import struct
import sys

LIBRARY = "build/readback/inlat_leaves.gds"
FOREIGN = "inlat__rdrv_1"
NAME = "inlat__latch_1"


def split(data):
    records = []
    position = 0
    while position < len(data):
        length, number = struct.unpack(">HB", data[position:position + 3])
        records.append((number, data[position:position + length]))
        position += length
        if number == 0x04:
            break
    return records


def name_record(name):
    text = name.encode()
    if len(text) % 2:
        text += b"\0"
    return struct.pack(">HBB", len(text) + 4, 0x06, 0x06) + text


def main():
    with open(LIBRARY, "rb") as stream:
        records = split(stream.read())
    structures = {}
    start = None
    for index, (number, raw) in enumerate(records):
        if number == 0x05:
            start = index
        elif number == 0x06:
            structures.setdefault(raw[4:].rstrip(b"\0").decode(), start)
    if FOREIGN not in structures or NAME not in structures:
        sys.exit("duplicate_gds_name: {} lacks {} or {}".format(LIBRARY, FOREIGN, NAME))
    first = structures[FOREIGN]
    last = next(index for index in range(first, len(records)) if records[index][0] == 0x07)
    copy = [name_record(NAME) if number == 0x06 else raw for number, raw in records[first:last + 1]]
    before = structures[NAME]
    raws = [raw for _, raw in records]
    with open(LIBRARY, "wb") as stream:
        stream.write(b"".join(raws[:before] + copy + raws[before:]))


main()
