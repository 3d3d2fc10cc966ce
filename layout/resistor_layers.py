"""Add the layers that Magic leaves out of its poly resistors to a GDS, in place.

Magic writes rppd and rhigh with pSD but without EXTBlock (111/0), and rhigh also
without nSD (7/0). The kit's PCells draw both over the same area as the resistor's
pSD, so each pSD shape that touches a resistor body (PolyRes, 128/0) is copied onto
EXTBlock, and onto nSD where the body lies in one of Magic's rhigh cells. nSD over
an rppd would make it an rhigh.
"""

import sys

import klayout.db as db

PSD, NSD, EXTBLOCK, POLYRES = (14, 0), (7, 0), (111, 0), (128, 0)


def rhigh_bodies(top, layer):
    bodies = db.Region()
    shapes = top.begin_shapes_rec(layer)
    while not shapes.at_end():
        if shapes.cell().name.startswith("rhigh"):
            bodies.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return bodies


def add_layers(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    index = {spec: layout.layer(*spec) for spec in (PSD, NSD, EXTBLOCK, POLYRES)}
    bodies = db.Region(top.begin_shapes_rec(index[POLYRES]))
    implants = db.Region(top.begin_shapes_rec(index[PSD])).merged()
    top.shapes(index[EXTBLOCK]).insert(implants.interacting(bodies))
    high = implants.interacting(rhigh_bodies(top, index[POLYRES]))
    top.shapes(index[NSD]).insert(high)
    layout.write(path)
    return bodies.count(), implants.interacting(bodies).count(), high.count()


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: resistor_layers.py CELL.gds")
    bodies, implants, high = add_layers(sys.argv[1])
    print(f"resistor_layers: {sys.argv[1]}: EXTBlock over {implants} pSD areas of {bodies} resistor bodies, nSD over {high} of them")


if __name__ == "__main__":
    main()
