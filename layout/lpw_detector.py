"""Layout of lpw_detector: the starved inverter and the fast inverter, side by side."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parts
from parts import ACTIV, CONT, GATPOLY, METAL1, METAL2, NWELL, PSD, VIA1

XMP1 = {"w": "0.3u", "l": "0.13u", "ng": 1}
XMN1 = {"w": "2u", "l": "0.13u", "ng": 1}
XMP2 = {"w": "0.6u", "l": "0.13u", "ng": 1}
XMN2 = {"w": "0.3u", "l": "0.13u", "ng": 1}

WIDTH = 3.3
HEIGHT = 5.4
RAIL = 0.8
PIN_SIZE = 0.4
WIRE = 0.5

# device columns, sources on the left strips and drains on the right
FIRST_X = 1.0
SECOND_X = 2.1
NMOS_Y = 1.0
NMOS_TOP = 3.0
PMOS_Y = 3.76
GATE_Y = 3.38
LEFT_STRIP = 0.15
RIGHT_STRIP = 0.66
POLY_LEFT = 0.34
POLY_RIGHT = 0.47

VC_X = 0.4
OUT1_X = 2.15
STARVE_X = FIRST_X + LEFT_STRIP
VDDA_START = 1.6


def draw(layout):
    cell = layout.create_cell("lpw_detector")

    # vss rail over a ptap strip
    parts.rect(cell, METAL1, 0, 0, WIDTH, RAIL)
    parts.rect(cell, METAL2, 0, 0, WIDTH, RAIL)
    parts.rect(cell, ACTIV, 0.2, 0.25, WIDTH - 0.2, 0.55)
    parts.rect(cell, PSD, 0.17, 0.22, WIDTH - 0.17, 0.58)
    parts.contacts(cell, CONT, 0.27, 0.25, WIDTH - 0.27, 0.55)
    parts.contacts(cell, VIA1, 0.3, RAIL / 2, WIDTH - 0.3, RAIL / 2, pitch=0.5)

    # transistors
    parts.device(layout, cell, "nmos", XMN1, FIRST_X, NMOS_Y)
    parts.device(layout, cell, "pmos", XMP1, FIRST_X, PMOS_Y)
    parts.device(layout, cell, "nmos", XMN2, SECOND_X, NMOS_TOP - 0.3)
    parts.device(layout, cell, "pmos", XMP2, SECOND_X, PMOS_Y)

    # NMOS sources down to the rail
    for x, top in ((FIRST_X, NMOS_Y + 0.1), (SECOND_X, NMOS_TOP - 0.2)):
        parts.rect(cell, METAL1, x + 0.07, RAIL - 0.1, x + 0.23, top)

    # gates: one poly line through each N and P pair
    for x in (FIRST_X, SECOND_X):
        parts.rect(cell, GATPOLY, x + POLY_LEFT, NMOS_TOP, x + POLY_RIGHT, PMOS_Y)

    # vc: poly contact left of the first stage, up to the top edge
    parts.rect(cell, GATPOLY, VC_X, GATE_Y - 0.065, FIRST_X + POLY_RIGHT, GATE_Y + 0.065)
    parts.poly_contact(cell, VC_X, GATE_Y)
    parts.via(cell, METAL1, METAL2, VC_X, GATE_Y)
    parts.rect(cell, METAL2, VC_X - 0.2, GATE_Y - 0.2, VC_X + 0.2, HEIGHT)

    # starve: source of xmp1, up to the top edge
    starve_y = PMOS_Y + 0.15
    parts.rect(cell, METAL1, STARVE_X - 0.15, PMOS_Y, STARVE_X + 0.15, PMOS_Y + 0.3)
    cell.shapes(layout.layer(*VIA1)).insert(parts.square(STARVE_X, starve_y, parts.VIA_SIZE))
    parts.rect(cell, METAL2, STARVE_X - 0.2, PMOS_Y, STARVE_X + 0.2, HEIGHT)

    # out1: first-stage drains to the second-stage gate
    out1_x = FIRST_X + RIGHT_STRIP
    parts.rect(cell, METAL1, out1_x - 0.08, NMOS_TOP - 0.1, out1_x + 0.08, PMOS_Y + 0.1)
    parts.rect(cell, GATPOLY, OUT1_X, GATE_Y - 0.15, SECOND_X + POLY_RIGHT, GATE_Y + 0.15)
    parts.poly_contact(cell, OUT1_X, GATE_Y)
    parts.rect(cell, METAL1, out1_x - 0.08, GATE_Y - 0.2, OUT1_X + 0.2, GATE_Y + 0.2)

    # trip: second-stage drains to the right edge
    trip_x = SECOND_X + RIGHT_STRIP
    parts.rect(cell, METAL1, trip_x - 0.08, NMOS_TOP - 0.1, trip_x + 0.08, PMOS_Y + 0.1)
    parts.rect(cell, METAL1, trip_x - 0.15, GATE_Y - 0.15, trip_x + 0.15, GATE_Y + 0.15)
    cell.shapes(layout.layer(*VIA1)).insert(parts.square(trip_x, GATE_Y, parts.VIA_SIZE))
    parts.rect(cell, METAL2, trip_x - 0.2, GATE_Y - WIRE / 2, WIDTH, GATE_Y + WIRE / 2)

    # n-well with its tap under the vdda rail
    rail_y = HEIGHT - RAIL
    parts.nwell_tap(cell, 0.93, rail_y + 0.25, WIDTH - 0.32, rail_y + 0.55)
    parts.rect(cell, NWELL, FIRST_X - 0.31, PMOS_Y - 0.31, SECOND_X + 1.12, HEIGHT)
    parts.rect(cell, METAL1, SECOND_X + 0.07, PMOS_Y + 0.5, SECOND_X + 0.23, rail_y + 0.1)

    # vdda rail
    parts.rect(cell, METAL1, 0, rail_y, WIDTH, HEIGHT)
    parts.rect(cell, METAL2, VDDA_START, rail_y, WIDTH, HEIGHT)
    parts.contacts(cell, VIA1, VDDA_START + 0.3, rail_y + RAIL / 2, WIDTH - 0.3, rail_y + RAIL / 2, pitch=0.5)

    pins = {
        "vc": parts.box(VC_X - 0.2, HEIGHT - PIN_SIZE, VC_X + 0.2, HEIGHT),
        "starve": parts.box(STARVE_X - 0.2, HEIGHT - PIN_SIZE, STARVE_X + 0.2, HEIGHT),
        "trip": parts.box(WIDTH - WIRE, GATE_Y - WIRE / 2, WIDTH, GATE_Y + WIRE / 2),
        "vdda": parts.box(VDDA_START, rail_y, WIDTH, HEIGHT),
        "vss": parts.box(0, 0, WIDTH, RAIL),
    }
    return cell, pins


if __name__ == "__main__":
    layout = parts.new_layout()
    cell, pins = draw(layout)
    parts.write(cell, pins, Path(__file__).resolve().parent.parent / "build" / "gds" / "lpw_detector.gds")
