#------------------------------------------------------------------------
# gates.py  Drawn gates of a cell, read from its GDS
#------------------------------------------------------------------------

# Run as: $PYTHON_EXE tests/gates.py CELL.gds [CELL]

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NWELL = (31, 0)


def fail(message):
    print("gates: " + message, file=sys.stderr)
    sys.exit(1)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def top_cell(layout, name):
    if name is not None:
        if not layout.has_cell(name):
            fail("no cell %s in the layout" % name)
        return layout.cell(name)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail("%d top cells; name the one to read" % len(tops))
    return tops[0]


# The channel runs across the sides of a gate that touch its source and
# drain, so the length is the gate's extent in that direction.
def measure(gate, diffusion, dbu):
    box = gate.bbox()
    across_x = db.Region(box.enlarged(1, 0)) & diffusion
    across_y = db.Region(box.enlarged(0, 1)) & diffusion
    if not across_x.is_empty() and across_y.is_empty():
        return box.width() * dbu, box.height() * dbu
    if across_x.is_empty() and not across_y.is_empty():
        return box.height() * dbu, box.width() * dbu
    fail("gate at %s has no single channel direction" % box.to_dtype(dbu))


def main(arguments):
    if len(arguments) not in (1, 2):
        fail("usage: gates.py CELL.gds [CELL]")
    path = arguments[0]
    if not os.path.isfile(path):
        fail("%s is missing" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        fail("%s is no readable layout: %s" % (path, str(problem).splitlines()[0]))
    cell = top_cell(layout, arguments[1] if len(arguments) == 2 else None)
    dbu = layout.dbu

    activ = region(layout, cell, ACTIV).merged()
    poly = region(layout, cell, GATPOLY).merged()
    nwell = region(layout, cell, NWELL).merged()
    gates = (poly & activ).merged()
    diffusion = activ - poly
    if gates.is_empty():
        fail("no gate (GatPoly AND Activ) in %s" % cell.name)

    rows = []
    for gate in gates.each():
        if not gate.is_box():
            fail("gate at %s is not a rectangle" % gate.bbox().to_dtype(dbu))
        length, width = measure(gate, diffusion, dbu)
        shape = db.Region(gate)
        if (shape & nwell).is_empty():
            kind = "nmos"
        elif (shape - nwell).is_empty():
            kind = "pmos"
        else:
            fail("gate at %s straddles the NWell edge" % gate.bbox().to_dtype(dbu))
        box = gate.bbox().to_dtype(dbu)
        rows.append((kind, box.left, box.bottom, length, width))

    for kind, x, y, length, width in sorted(rows):
        print("gate %s length %.3f width %.3f at %.3f %.3f" % (kind, length, width, x, y))


if __name__ == "__main__":
    main(sys.argv[1:])
