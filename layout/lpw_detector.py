"""Layout of lpw_detector: the starved first stage with its hold and the starved second stage.

NMOS along the vss rail at the bottom, PMOS in one n-well under the vdda rail at the top, and a
routing channel between them. Devices in series share a diffusion: xmn1|xmnr (n1), xmn2|xmn2s (n2)
and xmpr|xmp2 (vdda).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parts
from parts import ACTIV, CONT, GATPOLY, METAL1, METAL2, NWELL, PSD, VIA1

XMN1 = {"w": "2u", "l": "0.13u", "ng": 1}
XMNR = {"w": "2u", "l": "0.13u", "ng": 1}
XMN2 = {"w": "0.15u", "l": "0.13u", "ng": 1}
XMN2S = {"w": "0.15u", "l": "4u", "ng": 1}
XMP1 = {"w": "0.3u", "l": "0.13u", "ng": 1}
XMPR = {"w": "0.15u", "l": "0.13u", "ng": 1}
XMP2 = {"w": "0.6u", "l": "0.13u", "ng": 1}

WIDTH = 12.0
HEIGHT = 7.4
RAIL = 0.8
PIN = 0.4
WIRE = 0.3

# rows: bottom edge of the NMOS and PMOS diffusions
NMOS_Y = 1.2
PMOS_Y = 5.2

# device origins (left edge of the diffusion); a device's left strip is at +0.07..0.23
FIRST_X = 1.2              # xmn1 below, xmp1 above, gates on one poly line (vc)
FOOTER_X = FIRST_X + 0.51  # xmnr, sharing n1 with xmn1
MPR_X = 5.75               # xmpr
MP2_X = MPR_X + 0.57       # xmp2, sharing vdda with xmpr
MP2_Y = PMOS_Y - 0.15      # so its source contact sits on xmpr's drain contact
MN2_X = MP2_X + 0.34 - 0.37  # xmn2, gate under xmp2's gate (out1)
MN2S_X = MN2_X + 0.57      # xmn2s, sharing n2 with xmn2

# channel levels
RST_Y = 3.65     # rst_b poly contacts and their Metal1 line
VC_Y = 4.0       # vc poly contact, left of the first stage
OUT1_Y = 4.45    # out1 poly contacts and the Metal2 bus
OUT1_LOW_Y = 4.2  # out1 contact on the xmn2-xmp2 poly line
TRIP_Y = 4.7     # trip's Metal1 run
TRIP_JOG_Y = 3.0
TRIP_PIN_Y = 3.5

VC_X = 0.55
RST_PIN_X = 2.75
VDDA_START = 2.6
VSS_M2_START = 3.15
TRIP_COLUMN_X = 7.35
VDD_TIE_X = 11.85


def strip(x0, narrow=False, long=0.0):
    """Centre x of a device's left and right diffusion strips (Metal1), from its origin."""
    if long:
        return x0 + 0.15, x0 + long + 0.74 - 0.15
    right = 0.72 if narrow else 0.66
    return x0 + 0.15, x0 + right


def poly_x(x0, narrow=False):
    """Centre x of a 0.13 um gate, from the device's origin."""
    return x0 + (0.435 if narrow else 0.405)


def vstrap(cell, layer, x, y1, y2, width=0.16):
    parts.rect(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def hstrap(cell, layer, y, x1, x2, width=WIRE):
    parts.rect(cell, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def gate_contact(cell, x, y, gate_end, width=0.13):
    """Extends a gate's poly from gate_end to (x, y) and puts a poly contact there."""
    parts.rect(cell, GATPOLY, x - width / 2, min(y, gate_end), x + width / 2, max(y, gate_end))
    parts.poly_contact(cell, x, y)


def draw(layout):
    cell = layout.create_cell("lpw_detector")

    # vss rail over a ptap strip; Metal2 leaves room for rst_b's pin on the left
    parts.rect(cell, METAL1, 0, 0, WIDTH, RAIL)
    parts.rect(cell, METAL2, VSS_M2_START, 0, WIDTH, RAIL)
    parts.rect(cell, ACTIV, 0.2, 0.25, WIDTH - 0.2, 0.55)
    parts.rect(cell, PSD, 0.17, 0.22, WIDTH - 0.17, 0.58)
    parts.contacts(cell, CONT, 0.27, 0.25, WIDTH - 0.27, 0.55)
    parts.contacts(cell, VIA1, VSS_M2_START + 0.3, RAIL / 2, WIDTH - 0.3, RAIL / 2, pitch=0.5)

    # vdda rail over an n-well tap; its left end leaves room for the vc and starve pins
    rail_y = HEIGHT - RAIL
    parts.rect(cell, METAL1, VDDA_START, rail_y, WIDTH, HEIGHT)
    parts.rect(cell, METAL2, VDDA_START, rail_y, WIDTH, HEIGHT)
    parts.nwell_tap(cell, VDDA_START + 0.3, rail_y + 0.25, WIDTH - 0.3, rail_y + 0.55)
    parts.contacts(cell, VIA1, VDDA_START + 0.3, rail_y + RAIL / 2, WIDTH - 0.3, rail_y + RAIL / 2, pitch=0.5)
    parts.rect(cell, NWELL, FIRST_X - 0.31, PMOS_Y - 0.31, WIDTH, HEIGHT)
    parts.rect(cell, PSD, FIRST_X - 0.18, PMOS_Y - 0.3, MP2_X + 0.81 + 0.18, PMOS_Y + 0.9)

    # transistors
    parts.device(layout, cell, "nmos", XMN1, FIRST_X, NMOS_Y)
    parts.device(layout, cell, "nmos", XMNR, FOOTER_X, NMOS_Y)
    parts.device(layout, cell, "nmos", XMN2, MN2_X, NMOS_Y)
    parts.device(layout, cell, "nmos", XMN2S, MN2S_X, NMOS_Y)
    parts.device(layout, cell, "pmos", XMP1, FIRST_X, PMOS_Y)
    parts.device(layout, cell, "pmos", XMPR, MPR_X, PMOS_Y)
    parts.device(layout, cell, "pmos", XMP2, MP2_X, MP2_Y)

    mn1_out1, _ = strip(FIRST_X)
    _, mnr_vss = strip(FOOTER_X)
    mn2_trip, mn2_n2 = strip(MN2_X, narrow=True)
    _, mn2s_vss = strip(MN2S_X, long=4.0)
    mp1_out1, mp1_starve = strip(FIRST_X)
    mpr_out1, mpr_vdda = strip(MPR_X, narrow=True)
    _, mp2_trip = strip(MP2_X)

    # shared diffusions with no wire get enough Metal1 for the minimum area
    vstrap(cell, METAL1, mn2_n2, NMOS_Y + 0.02, NMOS_Y + 0.6)

    # vss: the footer and the long device's source down to the rail
    vstrap(cell, METAL1, mnr_vss, RAIL - 0.1, NMOS_Y + 0.1)
    vstrap(cell, METAL1, mn2s_vss, RAIL - 0.1, NMOS_Y + 0.1)

    # vdda: the shared source of xmpr|xmp2 up to the rail
    vstrap(cell, METAL1, mpr_vdda, PMOS_Y + 0.2, rail_y + 0.1)

    # xmn2s's gate to vdda: poly contact at its drain end, Metal1 up the right side to the rail
    tie_x = MN2S_X + 4.37 - 0.19
    parts.rect(cell, GATPOLY, MN2S_X + 3.99, NMOS_Y + 0.4, MN2S_X + 4.37, NMOS_Y + 0.9)
    parts.poly_contact(cell, tie_x, NMOS_Y + 0.7)
    hstrap(cell, METAL1, NMOS_Y + 0.7, tie_x - 0.2, VDD_TIE_X + 0.1)
    vstrap(cell, METAL1, VDD_TIE_X, NMOS_Y + 0.55, rail_y + 0.1, width=0.2)

    # vc: one poly line through the first-stage gates, a contact on its left, Metal2 to the top edge
    vc_poly = poly_x(FIRST_X)
    parts.rect(cell, GATPOLY, vc_poly - 0.065, NMOS_Y + 2.17, vc_poly + 0.065, PMOS_Y - 0.17)
    parts.rect(cell, GATPOLY, VC_X - 0.15, VC_Y - 0.065, vc_poly + 0.065, VC_Y + 0.065)
    parts.poly_contact(cell, VC_X, VC_Y)
    parts.via(cell, METAL1, METAL2, VC_X, VC_Y)
    vstrap(cell, METAL2, VC_X, VC_Y - 0.15, HEIGHT, width=WIRE)

    # starve: xmp1's source, Metal1 up past the rail's left end, Metal2 pin
    vstrap(cell, METAL1, mp1_starve, PMOS_Y + 0.2, HEIGHT - 0.05)
    parts.via(cell, METAL1, METAL2, mp1_starve, HEIGHT - 0.25)
    parts.rect(cell, METAL2, mp1_starve - 0.2, HEIGHT - PIN - 0.05, mp1_starve + 0.2, HEIGHT)

    # out1: the first-stage drains joined in Metal1, then a Metal2 bus to every gate it drives
    vstrap(cell, METAL1, mn1_out1, NMOS_Y + 1.9, PMOS_Y + 0.1)
    parts.via(cell, METAL1, METAL2, mn1_out1, OUT1_Y)
    out1_poly = poly_x(MP2_X)
    hstrap(cell, METAL2, OUT1_Y, mn1_out1 - 0.2, out1_poly + 0.2)
    # xmpr's drain: via on the strip, Metal2 down to the bus
    parts.via(cell, METAL1, METAL2, mpr_out1, PMOS_Y + 0.15)
    vstrap(cell, METAL2, mpr_out1, OUT1_Y, PMOS_Y + 0.15, width=WIRE)
    # xmn2 and xmp2: one poly line between their gates, its contact below trip's Metal1 run
    parts.rect(cell, GATPOLY, out1_poly - 0.065, NMOS_Y + 0.4, out1_poly + 0.065, MP2_Y - 0.17)
    parts.poly_contact(cell, out1_poly, OUT1_LOW_Y)
    parts.via(cell, METAL1, METAL2, out1_poly, OUT1_LOW_Y)
    vstrap(cell, METAL2, out1_poly, OUT1_LOW_Y, OUT1_Y, width=WIRE)

    # rst_b: contacts on the footer's and xmpr's gates, one Metal1 line, Metal2 down to the bottom edge
    mnr_gate = poly_x(FOOTER_X)
    mpr_gate = poly_x(MPR_X, narrow=True)
    gate_contact(cell, mnr_gate, RST_Y, NMOS_Y + 2.17)
    gate_contact(cell, mpr_gate, RST_Y, PMOS_Y - 0.1)
    hstrap(cell, METAL1, RST_Y, mnr_gate - 0.2, mpr_gate + 0.2)
    parts.via(cell, METAL1, METAL2, RST_PIN_X, RST_Y)
    vstrap(cell, METAL2, RST_PIN_X, 0, RST_Y + 0.2, width=WIRE)

    # trip: xmn2's drain and xmp2's drain in Metal1, Metal2 to the right edge
    vstrap(cell, METAL1, mn2_trip, NMOS_Y + 0.1, TRIP_JOG_Y + 0.1)
    hstrap(cell, METAL1, TRIP_JOG_Y, mn2_trip - 0.08, TRIP_COLUMN_X + 0.08, width=0.2)
    vstrap(cell, METAL1, TRIP_COLUMN_X, TRIP_JOG_Y - 0.1, TRIP_Y + 0.1)
    vstrap(cell, METAL1, mp2_trip, TRIP_Y - 0.1, MP2_Y + 0.1)
    hstrap(cell, METAL1, TRIP_Y, mp2_trip - 0.08, TRIP_COLUMN_X + 0.08, width=0.2)
    parts.via(cell, METAL1, METAL2, TRIP_COLUMN_X, TRIP_PIN_Y)
    hstrap(cell, METAL2, TRIP_PIN_Y, TRIP_COLUMN_X - 0.2, WIDTH)

    pins = {
        "vc": parts.box(VC_X - WIRE / 2, HEIGHT - PIN, VC_X + WIRE / 2, HEIGHT),
        "starve": parts.box(mp1_starve - 0.2, HEIGHT - PIN, mp1_starve + 0.2, HEIGHT),
        "rst_b": parts.box(RST_PIN_X - WIRE / 2, 0, RST_PIN_X + WIRE / 2, PIN),
        "trip": parts.box(WIDTH - 0.5, TRIP_PIN_Y - WIRE / 2, WIDTH, TRIP_PIN_Y + WIRE / 2),
        "vdda": parts.box(VDDA_START, rail_y, WIDTH, HEIGHT),
        "vss": parts.box(VSS_M2_START, 0, WIDTH, RAIL),
    }
    return cell, pins



if __name__ == "__main__":
    layout = parts.new_layout()
    cell, pins = draw(layout)
    parts.write(cell, pins, Path(__file__).resolve().parent.parent / "build" / "gds" / "lpw_detector.gds")
