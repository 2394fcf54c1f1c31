#!/usr/bin/env python3
"""Writes the GDS of a read-back case from its text description.

usage: gds_case.py CASE OUT.gds

Lines of a case, coordinates in database units of 1 nm:
    structure NAME                       starts a structure; a name may come twice
    box LAYER/DATATYPE X0 Y0 X1 Y1       a rectangle, from its lower left corner
    polygon LAYER/DATATYPE X Y X Y ...   a polygon, from its first point
    text LAYER/TEXTTYPE STRING X Y       a label
    ref NAME X Y                         an unrotated reference
"""

import struct
import sys


def record(number, kind, payload=b""):
    return struct.pack(">HBB", len(payload) + 4, number, kind) + payload


def integers(values, size):
    return struct.pack(">{}{}".format(len(values), "h" if size == 2 else "i"), *values)


def ascii(text):
    data = text.encode()
    return data + b"\0" if len(data) % 2 else data


def real8(value):
    if value == 0:
        return b"\0" * 8
    exponent = 64
    mantissa = abs(value)
    while mantissa >= 1:
        mantissa /= 16.0
        exponent += 1
    while mantissa < 1 / 16.0:
        mantissa *= 16.0
        exponent -= 1
    sign = 0x80 if value < 0 else 0
    return bytes([sign | exponent]) + int(round(mantissa * (1 << 56))).to_bytes(7, "big")


def layer(spec):
    number, datatype = spec.split("/")
    return int(number), int(datatype)


def element(kind, body):
    return record(kind, 0) + b"".join(body) + record(0x11, 0)


def xy(points):
    return record(0x10, 3, integers([value for point in points for value in point], 4))


def main(arguments):
    source, out = arguments
    dates = integers([0] * 12, 2)
    data = [record(0x00, 2, integers([600], 2)), record(0x01, 2, dates),
            record(0x02, 6, ascii("inlat_case")), record(0x03, 5, real8(0.001) + real8(1e-9))]
    open_structure = False
    for number, line in enumerate(open(source), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        kind = words[0]
        if kind == "structure":
            if open_structure:
                data.append(record(0x07, 0))
            data += [record(0x05, 2, dates), record(0x06, 6, ascii(words[1]))]
            open_structure = True
        elif not open_structure:
            sys.exit("{}:{}: {} before any structure".format(source, number, kind))
        elif kind == "box":
            number_, datatype = layer(words[1])
            x0, y0, x1, y1 = (int(value) for value in words[2:6])
            data.append(element(0x08, [record(0x0D, 2, integers([number_], 2)), record(0x0E, 2, integers([datatype], 2)),
                                       xy([(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)])]))
        elif kind == "polygon":
            number_, datatype = layer(words[1])
            values = [int(value) for value in words[2:]]
            points = [tuple(values[i:i + 2]) for i in range(0, len(values), 2)]
            data.append(element(0x08, [record(0x0D, 2, integers([number_], 2)), record(0x0E, 2, integers([datatype], 2)),
                                       xy(points + points[:1])]))
        elif kind == "text":
            number_, texttype = layer(words[1])
            data.append(element(0x0C, [record(0x0D, 2, integers([number_], 2)), record(0x16, 2, integers([texttype], 2)),
                                       xy([(int(words[3]), int(words[4]))]), record(0x19, 6, ascii(words[2]))]))
        elif kind == "ref":
            data.append(element(0x0A, [record(0x12, 6, ascii(words[1])), xy([(int(words[2]), int(words[3]))])]))
        else:
            sys.exit("{}:{}: unknown line {}".format(source, number, kind))
    if open_structure:
        data.append(record(0x07, 0))
    data.append(record(0x04, 0))
    with open(out, "wb") as stream:
        stream.write(b"".join(data))


if __name__ == "__main__":
    main(sys.argv[1:])
