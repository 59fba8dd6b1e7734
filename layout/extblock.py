"""Add EXTBlock to the rppd resistors of a GDS that Magic wrote."""
import sys

import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
MARGIN_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    marker = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    margin = round(MARGIN_UM / layout.dbu)
    count = 0

    # Grow each resistor's poly, heads included, into its EXTBlock
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(marker))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cell.shapes(block).insert((heads + bodies).merged().sized(margin))
        count += 1
    layout.write(path)
    print(f"extblock: {count} resistor cells marked in {path}")
    if count == 0:
        sys.exit("extblock: no rppd found")


if __name__ == "__main__":
    main(sys.argv[1])
