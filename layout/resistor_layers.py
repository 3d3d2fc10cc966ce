"""Add the layers that Magic leaves out of an rhigh resistor to a GDS, in place.

Magic writes rhigh with pSD but without nSD (7/0) and EXTBlock (111/0). The kit's
PCell draws both over the same area as the resistor's pSD, so each pSD shape that
touches a resistor body (PolyRes, 128/0) is copied onto both layers.
"""

import sys

import klayout.db as db

PSD, NSD, EXTBLOCK, POLYRES = (14, 0), (7, 0), (111, 0), (128, 0)


def add_layers(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    index = {spec: layout.layer(*spec) for spec in (PSD, NSD, EXTBLOCK, POLYRES)}
    bodies = db.Region(top.begin_shapes_rec(index[POLYRES]))
    implants = db.Region(top.begin_shapes_rec(index[PSD])).merged().interacting(bodies)
    for spec in (NSD, EXTBLOCK):
        top.shapes(index[spec]).insert(implants)
    layout.write(path)
    return bodies.count(), implants.count()


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: resistor_layers.py CELL.gds")
    bodies, implants = add_layers(sys.argv[1])
    print(f"resistor_layers: {sys.argv[1]}: nSD and EXTBlock over {implants} pSD areas of {bodies} rhigh bodies")


if __name__ == "__main__":
    main()
