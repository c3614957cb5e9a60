"""Layout of lpw_mirror: the common-centroid PMOS mirror array and the drain switch of its boost legs."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parts
from parts import METAL1, METAL2, GATPOLY, NWELL, PSD

# placement, top row first
# D dummy on vdda, B boost unit, R reference diode, I integration leg, S starving leg
PLACEMENT = [
    "D D D D D D D D D",
    "D B B B B B B B D",
    "D B B B B B B B D",
    "D B B R I S B B D",
    "D B B B B B B B D",
    "D B B B B B B B D",
    "D D D D D D D D D",
]

UNIT = {"w": "4u", "l": "4u", "ng": 1}
SWITCH = {"w": "0.5u", "l": "0.13u", "ng": 1}

# unit cell, from the pmos PCell at 4u/4u
UNIT_WIDTH = 4.68
UNIT_HEIGHT = 4.0
SOURCE_X = 0.15
DRAIN_X = 4.53
MIDDLE_X = 2.34
STRIP = 0.16
POLY_LEFT = 0.34
POLY_RIGHT = 4.34
GATE_Y = -0.38
TAP_Y = UNIT_HEIGHT / 2

# array grid
PITCH_X = 5.1
PITCH_Y = 5.0
ARRAY_X = 1.9
ARRAY_Y = 6.9
GATE_TRACK_X = 1.6

# bottom strip: vss, switch, bst bus
VSS_TOP = 0.9
NMOS_Y = 1.9
PMOS_Y = 3.2
# The bst bus is 0.4 um wide, so it keeps 0.22 um from the bottom tap's Metal1 (M1.e):
# its top edge is at 5.05 um and the tap's Metal1 starts at 5.31 um.
BUS_Y = 4.85
NWELL_BOTTOM = 2.85
SWITCH_OFFSET = 0.9
BOOST_OFFSET = 3.0
BOOST_B_OFFSET = 5.0

TRACK = 0.3
RAIL = 0.9
PIN_SIZE = 0.5


def placement():
    """The map as a grid indexed [row][column], row 0 at the bottom."""
    rows = [line.split() for line in reversed(PLACEMENT)]
    letters = "".join("".join(row) for row in rows)
    assert len({len(row) for row in rows}) == 1, "rows of unequal length"
    assert letters.count("B") == 32 and all(letters.count(k) == 1 for k in "RIS")
    flipped = [row[::-1] for row in rows[::-1]]
    for row, mirror in zip(rows, flipped):
        for letter, other in zip(row, mirror):
            assert letter == other or {letter, other} == {"R", "S"}, "placement is not point-symmetric"
    for row in rows:
        assert row[0] == row[-1] == "D", "every row needs a dummy at both ends"
    return rows


def draw_unit(cell, x, y):
    """One 4/4 pmos with its gate brought down to a contact below the channel."""
    layout = cell.layout()
    parts.device(layout, cell, "pmos", UNIT, x, y)
    parts.rect(cell, GATPOLY, x + POLY_LEFT, y + GATE_Y - 0.17, x + POLY_RIGHT, y)
    parts.poly_contact(cell, x + MIDDLE_X, y + GATE_Y)
    parts.rect(cell, METAL1, x + SOURCE_X - STRIP / 2, y + GATE_Y - TRACK / 2,
               x + DRAIN_X + STRIP / 2, y + GATE_Y + TRACK / 2)


def strip(cell, x, y1, y2):
    parts.rect(cell, METAL1, x - STRIP / 2, y1, x + STRIP / 2, y2)


def m2_track(cell, x, y1, y2):
    parts.wire(cell, METAL2, [(x, y1), (x, y2)], TRACK)


def draw(layout):
    cell = layout.create_cell("lpw_mirror")
    rows = placement()
    columns = len(rows[0])
    column_x = [ARRAY_X + PITCH_X * c for c in range(columns)]
    row_y = [ARRAY_Y + PITCH_Y * r for r in range(len(rows))]
    active_rows = [r for r, row in enumerate(rows) if set(row) != {"D"}]
    active_columns = [c for c in range(columns) if any(rows[r][c] != "D" for r in range(len(rows)))]

    # outline
    array_right = column_x[-1] + UNIT_WIDTH
    tap_left = ARRAY_X - 1.6
    tap_right = array_right + 0.6
    width = round(tap_right + 1.3, 2)
    top_tap_y = row_y[-1] + UNIT_HEIGHT + 0.7
    bottom_tap_y = row_y[0] + GATE_Y - 1.24
    height = round(top_tap_y + 1.3, 2)
    rail_y = height - RAIL / 2

    # units and gate lines
    drain_nets = {}
    for r, row in enumerate(rows):
        y = row_y[r]
        # one pSD strip a row, because the units' own pSD boxes are 0.06 um apart (pSD.b)
        parts.rect(cell, PSD, ARRAY_X - 0.18, y - 0.3, array_right + 0.18, y + UNIT_HEIGHT + 0.3)
        for c, letter in enumerate(row):
            x = column_x[c]
            draw_unit(cell, x, y)
            if c + 1 < columns and (letter == "D") == (row[c + 1] == "D"):
                parts.rect(cell, METAL1, x + DRAIN_X, y + GATE_Y - TRACK / 2,
                           column_x[c + 1] + SOURCE_X, y + GATE_Y + TRACK / 2)
            if letter == "D":
                strip(cell, x + SOURCE_X, y + GATE_Y, y + 0.2)
                strip(cell, x + DRAIN_X, y + GATE_Y, y + 0.2)
                continue
            parts.via(cell, METAL1, METAL2, x + SOURCE_X, y + TAP_Y)
            if letter == "B":
                parts.via(cell, METAL1, METAL2, x + DRAIN_X, y + TAP_Y)
            elif letter == "R":
                strip(cell, x + DRAIN_X, y + GATE_Y, y + 0.2)
            else:
                parts.wire(cell, METAL1, [(x + DRAIN_X, y + TAP_Y), (x + MIDDLE_X, y + TAP_Y)], TRACK)
                parts.via(cell, METAL1, METAL2, x + MIDDLE_X, y + TAP_Y)
                drain_nets["vc" if letter == "I" else "starve"] = (x + MIDDLE_X, y + TAP_Y)

    # dummy columns run in Metal1 from the bottom row to the top tap
    for c in (0, columns - 1):
        for offset in (SOURCE_X, DRAIN_X):
            strip(cell, column_x[c] + offset, row_y[0] + GATE_Y, top_tap_y + 0.2)

    # well tap ring, tied to the dummy frame
    # The bottom side is needed: without it the middle rows sit more than 20 um from a tie (LU.a).
    ring_height = top_tap_y + 1.0 - bottom_tap_y
    ring_width = tap_right - tap_left - 1.0
    for x in (tap_left, tap_right):
        parts.device(layout, cell, "ntap1", {"w": "1u", "l": f"{ring_height:.2f}u"}, x, bottom_tap_y)
    for y in (bottom_tap_y, top_tap_y):
        parts.device(layout, cell, "ntap1", {"w": f"{ring_width:.2f}u", "l": "1u"}, tap_left + 1.0, y)
    for y in row_y:
        parts.rect(cell, METAL1, tap_left + 0.2, y + GATE_Y - TRACK / 2,
                   column_x[0] + SOURCE_X, y + GATE_Y + TRACK / 2)
        parts.rect(cell, METAL1, column_x[-1] + DRAIN_X, y + GATE_Y - TRACK / 2,
                   tap_right + 0.8, y + GATE_Y + TRACK / 2)
    parts.rect(cell, METAL1, tap_left + 0.2, bottom_tap_y + 0.9, tap_right + 0.8, row_y[0] + GATE_Y)
    parts.rect(cell, NWELL, 0.06, NWELL_BOTTOM, width - 0.06, top_tap_y + 1.24)

    # vdda rail over the top tap
    parts.rect(cell, METAL2, 0, height - RAIL, width, height)
    x = tap_left + 1.5
    while x < tap_right - 0.4:
        parts.via(cell, METAL1, METAL2, x, top_tap_y + 0.7)
        x += 1.0

    # sources up to the rail
    for c in active_columns:
        m2_track(cell, column_x[c] + SOURCE_X, row_y[active_rows[0]] + TAP_Y, rail_y)

    # bst: drain tracks down to a Metal1 bus under the array
    bus_ends = []
    for c in active_columns:
        boost_rows = [r for r in range(len(rows)) if rows[r][c] == "B"]
        if boost_rows:
            x = column_x[c] + DRAIN_X
            m2_track(cell, x, row_y[max(boost_rows)] + TAP_Y, BUS_Y)
            parts.via(cell, METAL1, METAL2, x, BUS_Y)
            bus_ends.append(x)
    parts.wire(cell, METAL1, [(min(bus_ends), BUS_Y), (max(bus_ends), BUS_Y)], 0.4)

    # gate line: one track joins the rows' gate lines and leaves at the bottom edge for the sleep devices
    # Its vias sit beside the gate contacts rather than on them, to keep Via1 off Cont.
    gate_x = column_x[active_columns[0]] + GATE_TRACK_X
    for r in active_rows:
        parts.via(cell, METAL1, METAL2, gate_x, row_y[r] + GATE_Y)
    parts.wire(cell, METAL2, [(gate_x, row_y[active_rows[-1]] + GATE_Y), (gate_x, 0.2)], 0.4)

    # vc and starve on their own tracks to the bottom edge
    for x, y in drain_nets.values():
        m2_track(cell, x, y, TRACK / 2)
    vc_x = drain_nets["vc"][0]
    starve_x = drain_nets["starve"][0]

    # drain switch, right of the vc track
    switch_x = vc_x + SWITCH_OFFSET
    boost_x = starve_x + BOOST_OFFSET
    boost_b_x = starve_x + BOOST_B_OFFSET
    parts.device(layout, cell, "nmos", SWITCH, switch_x, NMOS_Y)
    parts.device(layout, cell, "pmos", SWITCH, switch_x, PMOS_Y)
    parts.device(layout, cell, "ptap1", {}, switch_x, 0.1)
    for y in (NMOS_Y, PMOS_Y):
        parts.wire(cell, METAL1, [(vc_x, y + 0.25), (switch_x + 0.1, y + 0.25)], TRACK)
        parts.via(cell, METAL1, METAL2, vc_x, y + 0.25)
        parts.via(cell, METAL1, METAL2, switch_x + 0.66, y + 0.25)
    m2_track(cell, switch_x + 0.66, NMOS_Y + 0.25, BUS_Y)
    parts.via(cell, METAL1, METAL2, switch_x + 0.66, BUS_Y)

    # switch gates: boost below the nmos, boost_b above the pmos
    for y_gate, y_poly, x_pin in ((NMOS_Y - 0.55, NMOS_Y - 0.18, boost_x),
                                  (PMOS_Y + 1.0, PMOS_Y + 0.68, boost_b_x)):
        parts.rect(cell, GATPOLY, switch_x + 0.34, y_gate, switch_x + 0.47, y_poly)
        parts.poly_contact(cell, switch_x + 0.405, y_gate)
        parts.wire(cell, METAL1, [(switch_x + 0.405, y_gate), (x_pin, y_gate)], TRACK)
        parts.via(cell, METAL1, METAL2, x_pin, y_gate)
        m2_track(cell, x_pin, y_gate, TRACK / 2)

    # vss strap
    parts.rect(cell, METAL1, 0, 0, width, VSS_TOP)

    # pins
    def bottom_pin(x):
        return parts.box(x - PIN_SIZE / 2, 0, x + PIN_SIZE / 2, PIN_SIZE + 0.1)

    pins = {
        "vdda": parts.box(0, height - RAIL, width, height),
        "vss": parts.box(0, 0, width, VSS_TOP),
        "gate": bottom_pin(gate_x),
        "vc": bottom_pin(vc_x),
        "starve": bottom_pin(starve_x),
        "boost": bottom_pin(boost_x),
        "boost_b": bottom_pin(boost_b_x),
    }
    for name in ("vc", "starve", "boost", "boost_b", "gate"):
        cell.shapes(layout.layer(*METAL2)).insert(pins[name])
    return cell, pins


if __name__ == "__main__":
    layout = parts.new_layout()
    cell, pins = draw(layout)
    parts.write(cell, pins, Path(__file__).resolve().parent.parent / "build" / "gds" / "lpw_mirror.gds",
                layers={"vss": METAL1})
