"""Drawing primitives shared by the layout scripts of lpw_core (SG13G2, klayout.db)."""
import klayout.db as db

# layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# cut and enclosure sizes in um
CONT_SIZE = 0.16
VIA_SIZE = 0.19
POLY_PAD = 0.30
METAL_PAD = 0.40
VIAS = {(METAL1, METAL2): VIA1, (METAL2, METAL3): VIA2}

UM = 1000  # database units per um


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 1 / UM
    return layout


def box(x1, y1, x2, y2):
    """A box from corners in um."""
    return db.Box(round(min(x1, x2) * UM), round(min(y1, y2) * UM),
                  round(max(x1, x2) * UM), round(max(y1, y2) * UM))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(box(x1, y1, x2, y2))


def wire(cell, layer, points, width):
    """A path through points in um, with square ends half a width long."""
    path = db.Path([db.Point(round(x * UM), round(y * UM)) for x, y in points],
                   round(width * UM), round(width * UM / 2), round(width * UM / 2))
    cell.shapes(cell.layout().layer(*layer)).insert(path)


def device(layout, parent, name, params, x, y, rotation=0):
    """Places a PCell of SG13_dev with its origin at (x, y) um; returns the placed cell."""
    pcell = layout.create_cell(name, "SG13_dev", params)
    if pcell is None:
        raise ValueError(f"no PCell {name} in SG13_dev: is KLAYOUT_PATH set to the kit's klayout folder?")
    transform = db.Trans(rotation, False, round(x * UM), round(y * UM))
    parent.insert(db.CellInstArray(pcell.cell_index(), transform))
    return pcell


def poly_contact(cell, x, y):
    """GatPoly pad with one contact and a Metal1 pad, centred at (x, y) um."""
    layout = cell.layout()
    cell.shapes(layout.layer(*GATPOLY)).insert(square(x, y, POLY_PAD))
    cell.shapes(layout.layer(*CONT)).insert(square(x, y, CONT_SIZE))
    cell.shapes(layout.layer(*METAL1)).insert(square(x, y, METAL_PAD))


def via(cell, lower, upper, x, y):
    """A via stack from metal `lower` up to metal `upper`, centred at (x, y) um."""
    order = [METAL1, METAL2, METAL3]
    layout = cell.layout()
    for low, high in zip(order[order.index(lower):order.index(upper)],
                         order[order.index(lower) + 1:order.index(upper) + 1]):
        cell.shapes(layout.layer(*VIAS[(low, high)])).insert(square(x, y, VIA_SIZE))
        cell.shapes(layout.layer(*low)).insert(square(x, y, METAL_PAD))
        cell.shapes(layout.layer(*high)).insert(square(x, y, METAL_PAD))


def pin(cell, layer, name, x1, y1, x2, y2):
    """A port: metal, its pin shape and a label, in the given cell."""
    layout = cell.layout()
    shape = box(x1, y1, x2, y2)
    cell.shapes(layout.layer(*layer)).insert(shape)
    cell.shapes(layout.layer(*PIN[layer])).insert(shape)
    cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(shape.center())))


def merged(cell, layer):
    """Metal of one layer in a cell and below it, as a region."""
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
