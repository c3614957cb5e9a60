"""Drawing primitives shared by the layout scripts of lpw_core (SG13G2, klayout.db)."""
import klayout.db as db

# layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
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


def contacts(cell, cut, x1, y1, x2, y2, pitch=0.4):
    """A row of cuts along the long side of a box, centred in it."""
    size = CONT_SIZE if cut == CONT else VIA_SIZE
    length, along_x = (x2 - x1, True) if x2 - x1 >= y2 - y1 else (y2 - y1, False)
    count = max(1, int((length - size) // pitch) + 1)
    start = -(count - 1) * pitch / 2
    for index in range(count):
        offset = start + index * pitch
        if along_x:
            x, y = (x1 + x2) / 2 + offset, (y1 + y2) / 2
        else:
            x, y = (x1 + x2) / 2, (y1 + y2) / 2 + offset
        cell.shapes(cell.layout().layer(*cut)).insert(square(x, y, size))


def substrate_ring(cell, x1, y1, x2, y2, width=0.3):
    """Closed ptap ring on Activ, pSD, Cont and Metal1; (x1, y1, x2, y2) is its outer edge."""
    inner = (x1 + width, y1 + width, x2 - width, y2 - width)
    outer = db.Region(box(x1, y1, x2, y2)) - db.Region(box(*inner))
    layout = cell.layout()
    cell.shapes(layout.layer(*ACTIV)).insert(outer)
    cell.shapes(layout.layer(*METAL1)).insert(outer)
    cell.shapes(layout.layer(*PSD)).insert(outer.sized(30))

    # corner cuts belong to the horizontal sides
    margin = 0.07
    contacts(cell, CONT, x1 + margin, y1, x2 - margin, y1 + width)
    contacts(cell, CONT, x1 + margin, y2 - width, x2 - margin, y2)
    contacts(cell, CONT, x1, y1 + width + 0.2, x1 + width, y2 - width - 0.2)
    contacts(cell, CONT, x2 - width, y1 + width + 0.2, x2, y2 - width - 0.2)


def nwell_tap(cell, x1, y1, x2, y2):
    """N+ tap; the caller draws the n-well around it."""
    # We draw the tap by hand because the kit's ntap1 adds nBuLay, which must be 1 um wide
    # and is kept far from other wells and diffusion (NBL rules).
    rect(cell, ACTIV, x1, y1, x2, y2)
    rect(cell, METAL1, x1, y1, x2, y2)
    contacts(cell, CONT, x1, y1 + 0.07, x2, y2 - 0.07, pitch=0.34)


def write(cell, pins, path, layers=None):
    """Flattens a block, labels its ports (on Metal2 unless layers says otherwise) and writes it alone."""
    layout = cell.layout()
    cell.flatten(-1, True)
    for name, pin_box in pins.items():
        layer = (layers or {}).get(name, METAL2)
        cell.shapes(layout.layer(*PIN[layer])).insert(pin_box)
        cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(pin_box.center())))
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)
    size = cell.bbox()
    width, height = size.width() / UM, size.height() / UM
    print(f"{cell.name}: {width:.2f} x {height:.2f} um, {width * height:.1f} um2")

