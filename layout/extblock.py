# ------------------------------------------------------------------------
# extblock.py  Adds EXTBlock over every rppd body of a GDS
# ------------------------------------------------------------------------
# Magic writes rppd without the EXTBlock layer (111/0) that the kit's DRC
# deck expects over a resistor body, so the body marker (128/0) is copied
# onto it in every cell.

import sys

import klayout.db as db

BODY      = (128, 0)
EXTBLOCK  = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    body = layout.find_layer(*BODY)
    if body is None:
        print(f"extblock: {path} has no rppd body")
        return 0
    extblock = layout.layer(*EXTBLOCK)
    copied = 0
    for cell in layout.each_cell():
        for shape in cell.shapes(body).each():
            cell.shapes(extblock).insert(shape)
            copied += 1
    layout.write(path)
    print(f"extblock: {copied} rppd bodies covered in {path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: extblock.py GDS", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
