"""Layout of lpw_detector: the starved first stage with its hold, the starved Schmitt stage and the buffer.

NMOS along the vss rail at the bottom, PMOS in one n-well under the vdda rail at the top, and a
routing channel between them. Devices in series share a diffusion: xmn1|xmnr (n1),
xmpr|xms_src (vdda), xms_p1|xms_p2 (sx), xms_n1|xms_n2 (ns) and xmb1_nb|xmb1_na (b1_stack).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parts
from parts import ACTIV, CONT, GATPOLY, METAL1, METAL2, NWELL, PSD

XMN1 = {"w": "2u", "l": "0.13u", "ng": 1}
XMNR = {"w": "2u", "l": "0.13u", "ng": 1}
XMP1 = {"w": "0.3u", "l": "0.13u", "ng": 1}
XMPR = {"w": "0.15u", "l": "0.13u", "ng": 1}
XMS_SRC = {"w": "1u", "l": "1u", "ng": 1}
XMS_P1 = {"w": "0.3u", "l": "0.13u", "ng": 1}
XMS_P2 = {"w": "0.3u", "l": "0.13u", "ng": 1}
XMS_N1 = {"w": "0.15u", "l": "0.13u", "ng": 1}
XMS_N2 = {"w": "0.15u", "l": "0.13u", "ng": 1}
XMS_FB = {"w": "0.15u", "l": "2u", "ng": 1}
XMB1_P = {"w": "0.3u", "l": "0.13u", "ng": 1}
XMB1_NA = {"w": "0.3u", "l": "0.13u", "ng": 1}
XMB1_NB = {"w": "0.3u", "l": "0.13u", "ng": 1}
XMB2_P = {"w": "1u", "l": "1u", "ng": 1}
XMB2_N = {"w": "0.5u", "l": "0.13u", "ng": 1}

WIDTH = 13.2
HEIGHT = 7.7
RAIL = 0.8
PIN = 0.4
WIRE = 0.3

# rows: bottom edge of the NMOS and PMOS diffusions
NMOS_Y = 1.2
PMOS_Y = 5.2

# device origins (left edge of the diffusion)
FIRST_X = 1.2                       # xmn1 below, xmp1 above, gates on one poly line (vc)
FOOTER_X = FIRST_X + 0.51           # xmnr, sharing n1 with xmn1
MPR_X = 2.3                         # xmpr
SOURCE_X = MPR_X + 0.57             # xms_src, sharing vdda with xmpr
SCHMITT_P_X = 4.9                   # xms_p1, then xms_p2 sharing sx
SCHMITT_N_X = SCHMITT_P_X - 0.12    # xms_n1, then xms_n2 with its drain under xms_p2's
FEEDBACK_X = 6.45                   # xms_fb
BUFFER_P_X = 9.45                   # xmb1_p above, xmb1_na below, gates on one poly line (snap)
BUFFER_N_X = BUFFER_P_X - 0.51      # xmb1_nb, sharing b1_stack with xmb1_na
OUTPUT_P_X = 10.55                  # xmb2_p
OUTPUT_N_X = OUTPUT_P_X + 0.87      # xmb2_n, drain under xmb2_p's

# origin steps between devices on one shared strip
PITCH = 0.51
NARROW_PITCH = 0.57

# channel levels
SNAP_Y = 3.0       # snap's Metal1 run and the contacts of the gates it drives
TRIP_PIN_Y = 3.5
SNAP_B_Y = 3.6     # snap_b's Metal1 run and poly contact
RST_Y = 3.65       # rst_b poly contacts and their Metal1 line
VC_Y = 4.0         # vc poly contact, left of the first stage
OUT1_Y = 4.25      # out1's Metal2 bus and the Schmitt stage's gate contact

# levels above the PMOS row
SX_Y = 5.85
BIAS_Y = 6.5

VC_X = 0.55
RST_PIN_X = 2.75
VDDA_START = 2.6


def length(params):
    return float(params["l"].rstrip("u"))


def narrow(params):
    """A device under 0.3 um wide is drawn with 0.3 um contact pads at its ends."""
    return float(params["w"].rstrip("u")) < 0.3


def strip(x0, params):
    """Centre x of a device's left and right diffusion strips (Metal1), from its origin."""
    return x0 + 0.15, x0 + length(params) + (0.59 if narrow(params) else 0.53)


def poly_left(x0, params):
    return x0 + (0.37 if narrow(params) else 0.34)


def poly_x(x0, params):
    """Centre x of a device's gate, from its origin."""
    return poly_left(x0, params) + length(params) / 2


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

    # vss rail over a ptap strip
    parts.rect(cell, METAL1, 0, 0, WIDTH, RAIL)
    parts.rect(cell, ACTIV, 0.2, 0.25, WIDTH - 0.2, 0.55)
    parts.rect(cell, PSD, 0.17, 0.22, WIDTH - 0.17, 0.58)
    parts.contacts(cell, CONT, 0.27, 0.25, WIDTH - 0.27, 0.55)

    # vdda rail over an n-well tap, right of the vc and starve pins
    # The rail is Metal1 alone, so that the bias pin can cross it on Metal2.
    rail_y = HEIGHT - RAIL
    parts.rect(cell, METAL1, VDDA_START, rail_y, WIDTH, HEIGHT)
    parts.nwell_tap(cell, VDDA_START + 0.3, rail_y + 0.25, WIDTH - 0.3, rail_y + 0.55)
    parts.rect(cell, NWELL, FIRST_X - 0.31, PMOS_Y - 0.31, WIDTH, HEIGHT)
    parts.rect(cell, PSD, FIRST_X - 0.18, PMOS_Y - 0.3, OUTPUT_P_X + 1.86, PMOS_Y + 1.3)

    # transistors
    parts.device(layout, cell, "nmos", XMN1, FIRST_X, NMOS_Y)
    parts.device(layout, cell, "nmos", XMNR, FOOTER_X, NMOS_Y)
    parts.device(layout, cell, "nmos", XMS_N1, SCHMITT_N_X, NMOS_Y)
    parts.device(layout, cell, "nmos", XMS_N2, SCHMITT_N_X + NARROW_PITCH, NMOS_Y)
    parts.device(layout, cell, "nmos", XMB1_NB, BUFFER_N_X, NMOS_Y)
    parts.device(layout, cell, "nmos", XMB1_NA, BUFFER_N_X + PITCH, NMOS_Y)
    parts.device(layout, cell, "nmos", XMB2_N, OUTPUT_N_X, NMOS_Y)
    parts.device(layout, cell, "pmos", XMP1, FIRST_X, PMOS_Y)
    parts.device(layout, cell, "pmos", XMPR, MPR_X, PMOS_Y)
    parts.device(layout, cell, "pmos", XMS_SRC, SOURCE_X, PMOS_Y)
    parts.device(layout, cell, "pmos", XMS_P1, SCHMITT_P_X, PMOS_Y)
    parts.device(layout, cell, "pmos", XMS_P2, SCHMITT_P_X + PITCH, PMOS_Y)
    parts.device(layout, cell, "pmos", XMS_FB, FEEDBACK_X, PMOS_Y)
    parts.device(layout, cell, "pmos", XMB1_P, BUFFER_P_X, PMOS_Y)
    parts.device(layout, cell, "pmos", XMB2_P, OUTPUT_P_X, PMOS_Y)

    mn1_out1, _ = strip(FIRST_X, XMN1)
    _, mnr_vss = strip(FOOTER_X, XMNR)
    _, mp1_starve = strip(FIRST_X, XMP1)
    mpr_out1, _ = strip(MPR_X, XMPR)
    src_vdda, src_hs = strip(SOURCE_X, XMS_SRC)
    p1_hs, p1_sx = strip(SCHMITT_P_X, XMS_P1)
    _, p2_snap = strip(SCHMITT_P_X + PITCH, XMS_P2)
    n1_vss, n1_ns = strip(SCHMITT_N_X, XMS_N1)
    fb_sx, fb_vss = strip(FEEDBACK_X, XMS_FB)
    nb_vss, nb_stack = strip(BUFFER_N_X, XMB1_NB)
    _, na_snap_b = strip(BUFFER_N_X + PITCH, XMB1_NA)
    b1p_vdda, _ = strip(BUFFER_P_X, XMB1_P)
    b2p_vdda, b2p_trip = strip(OUTPUT_P_X, XMB2_P)
    b2n_vss, _ = strip(OUTPUT_N_X, XMB2_N)

    # shared diffusions with no wire get enough Metal1 for the minimum area
    vstrap(cell, METAL1, n1_ns, NMOS_Y + 0.02, NMOS_Y + 0.6)
    vstrap(cell, METAL1, nb_stack, NMOS_Y, NMOS_Y + 0.6)

    # vss: sources down to the rail
    for x in (mnr_vss, n1_vss, nb_vss, b2n_vss):
        vstrap(cell, METAL1, x, RAIL - 0.1, NMOS_Y + 0.1)

    # vdda: sources up to the rail
    vstrap(cell, METAL1, src_vdda, PMOS_Y + 0.9, rail_y + 0.1)
    vstrap(cell, METAL1, b1p_vdda, PMOS_Y + 0.2, rail_y + 0.1)
    vstrap(cell, METAL1, b2p_vdda, PMOS_Y + 0.9, rail_y + 0.1)

    # vc: one poly line through the first-stage gates, a contact on its left, Metal2 to the top edge
    vc_poly = poly_x(FIRST_X, XMN1)
    parts.rect(cell, GATPOLY, vc_poly - 0.065, NMOS_Y + 2.17, vc_poly + 0.065, PMOS_Y - 0.17)
    parts.rect(cell, GATPOLY, VC_X - 0.15, VC_Y - 0.065, vc_poly + 0.065, VC_Y + 0.065)
    parts.poly_contact(cell, VC_X, VC_Y)
    parts.via(cell, METAL1, METAL2, VC_X, VC_Y)
    vstrap(cell, METAL2, VC_X, VC_Y - 0.15, HEIGHT, width=WIRE)

    # starve: xmp1's source, Metal1 up past the rail's left end, Metal2 pin
    vstrap(cell, METAL1, mp1_starve, PMOS_Y + 0.2, HEIGHT - 0.05)
    parts.via(cell, METAL1, METAL2, mp1_starve, HEIGHT - 0.25)
    parts.rect(cell, METAL2, mp1_starve - 0.2, HEIGHT - PIN - 0.05, mp1_starve + 0.2, HEIGHT)

    # bias: contact above the source device's gate, Metal2 up across the rail to the top edge
    bias_x = poly_x(SOURCE_X, XMS_SRC)
    gate_contact(cell, bias_x, BIAS_Y, PMOS_Y + 1.1)
    parts.via(cell, METAL1, METAL2, bias_x, BIAS_Y)
    vstrap(cell, METAL2, bias_x, BIAS_Y, HEIGHT, width=WIRE)

    # hs: the source device's drain to xms_p1's source
    hstrap(cell, METAL1, PMOS_Y + 0.15, src_hs - 0.08, p1_hs + 0.08, width=0.2)

    # sx: Metal1 up from the strip between xms_p1 and xms_p2
    vstrap(cell, METAL1, p1_sx, PMOS_Y + 0.02, SX_Y + 0.1)

    # out1: the first-stage drains joined in Metal1, then a Metal2 bus to the Schmitt stage's gates
    vstrap(cell, METAL1, mn1_out1, NMOS_Y + 1.9, PMOS_Y + 0.1)
    parts.via(cell, METAL1, METAL2, mn1_out1, OUT1_Y)
    # xmpr's drain: via on the strip, Metal2 down to the bus
    parts.via(cell, METAL1, METAL2, mpr_out1, PMOS_Y + 0.15)
    vstrap(cell, METAL2, mpr_out1, OUT1_Y, PMOS_Y + 0.15, width=WIRE)
    # the four Schmitt gates: poly lines into one plate with the bus's contact
    n_gates = [poly_left(SCHMITT_N_X + k * NARROW_PITCH, XMS_N1) for k in (0, 1)]
    p_gates = [poly_left(SCHMITT_P_X + k * PITCH, XMS_P1) for k in (0, 1)]
    for x in n_gates:
        parts.rect(cell, GATPOLY, x, NMOS_Y + 0.3, x + 0.13, OUT1_Y)
    for x in p_gates:
        parts.rect(cell, GATPOLY, x, OUT1_Y, x + 0.13, PMOS_Y - 0.1)
    plate_left, plate_right = min(n_gates + p_gates), max(n_gates + p_gates) + 0.13
    parts.rect(cell, GATPOLY, plate_left, OUT1_Y - 0.15, plate_right, OUT1_Y + 0.15)
    out1_x = (plate_left + plate_right) / 2
    parts.poly_contact(cell, out1_x, OUT1_Y)
    parts.via(cell, METAL1, METAL2, out1_x, OUT1_Y)
    hstrap(cell, METAL2, OUT1_Y, mn1_out1 - 0.2, out1_x + 0.2)

    # rst_b: contacts on the footer's and xmpr's gates, one Metal1 line, Metal2 down to the bottom edge
    mnr_gate = poly_x(FOOTER_X, XMNR)
    mpr_gate = poly_x(MPR_X, XMPR)
    gate_contact(cell, mnr_gate, RST_Y, NMOS_Y + 2.17)
    gate_contact(cell, mpr_gate, RST_Y, PMOS_Y - 0.1)
    hstrap(cell, METAL1, RST_Y, mnr_gate - 0.2, mpr_gate + 0.2)
    parts.via(cell, METAL1, METAL2, RST_PIN_X, RST_Y)
    vstrap(cell, METAL2, RST_PIN_X, 0, RST_Y + 0.2, width=WIRE)

    # snap: the Schmitt stage's drains in Metal1, then along the channel to the gates it drives
    vstrap(cell, METAL1, p2_snap, NMOS_Y + 0.1, PMOS_Y + 0.2)
    snap_x = poly_x(BUFFER_N_X, XMB1_NB)
    hstrap(cell, METAL1, SNAP_Y, p2_snap - 0.08, snap_x, width=0.2)
    # buffer's first inverter: xmb1_nb's gate to a contact, a poly bar to the line of xmb1_na and xmb1_p
    gate_contact(cell, snap_x, SNAP_Y, NMOS_Y + 0.4)
    buffer_poly = poly_x(BUFFER_P_X, XMB1_P)
    parts.rect(cell, GATPOLY, snap_x, SNAP_Y - 0.065, buffer_poly + 0.065, SNAP_Y + 0.065)
    parts.rect(cell, GATPOLY, buffer_poly - 0.065, NMOS_Y + 0.4, buffer_poly + 0.065, PMOS_Y - 0.1)

    # xms_fb: its gate on snap, sx over the top of xms_p2, its source down to the vss rail on Metal2
    fb_gate_x = poly_left(FEEDBACK_X, XMS_FB) + 0.15
    parts.rect(cell, GATPOLY, fb_gate_x - 0.15, SNAP_Y, fb_gate_x + 0.15, PMOS_Y - 0.1)
    parts.poly_contact(cell, fb_gate_x, SNAP_Y)
    hstrap(cell, METAL1, SX_Y, p1_sx - 0.08, fb_sx + 0.08, width=0.2)
    vstrap(cell, METAL1, fb_sx, PMOS_Y + 0.02, SX_Y + 0.1)
    parts.via(cell, METAL1, METAL2, fb_vss, PMOS_Y + 0.15)
    vstrap(cell, METAL2, fb_vss, RAIL / 2, PMOS_Y + 0.15, width=WIRE)
    parts.via(cell, METAL1, METAL2, fb_vss, RAIL / 2)

    # snap_b: the first inverter's drains in Metal1, over to a contact on the output inverter's poly line
    vstrap(cell, METAL1, na_snap_b, NMOS_Y + 0.1, PMOS_Y + 0.2)
    output_poly = poly_left(OUTPUT_N_X, XMB2_N) + 0.065
    snap_b_x = OUTPUT_P_X + 0.6
    parts.rect(cell, GATPOLY, output_poly - 0.065, NMOS_Y + 0.6, output_poly + 0.065, PMOS_Y - 0.1)
    parts.rect(cell, GATPOLY, snap_b_x, SNAP_B_Y - 0.065, output_poly + 0.065, SNAP_B_Y + 0.065)
    parts.poly_contact(cell, snap_b_x, SNAP_B_Y)
    hstrap(cell, METAL1, SNAP_B_Y, na_snap_b - 0.08, snap_b_x, width=0.2)

    # trip: the output drains in Metal1, Metal2 to the right edge
    vstrap(cell, METAL1, b2p_trip, NMOS_Y + 0.1, PMOS_Y + 0.2)
    parts.via(cell, METAL1, METAL2, b2p_trip, TRIP_PIN_Y)
    hstrap(cell, METAL2, TRIP_PIN_Y, b2p_trip - 0.2, WIDTH)

    pins = {
        "vc": parts.box(VC_X - WIRE / 2, HEIGHT - PIN, VC_X + WIRE / 2, HEIGHT),
        "starve": parts.box(mp1_starve - 0.2, HEIGHT - PIN, mp1_starve + 0.2, HEIGHT),
        "bias": parts.box(bias_x - WIRE / 2, HEIGHT - PIN, bias_x + WIRE / 2, HEIGHT),
        "rst_b": parts.box(RST_PIN_X - WIRE / 2, 0, RST_PIN_X + WIRE / 2, PIN),
        "trip": parts.box(WIDTH - 0.5, TRIP_PIN_Y - WIRE / 2, WIDTH, TRIP_PIN_Y + WIRE / 2),
        "vdda": parts.box(VDDA_START, rail_y, WIDTH, HEIGHT),
        "vss": parts.box(0, 0, WIDTH, RAIL),
    }
    return cell, pins


if __name__ == "__main__":
    layout = parts.new_layout()
    cell, pins = draw(layout)
    parts.write(cell, pins, Path(__file__).resolve().parent.parent / "build" / "gds" / "lpw_detector.gds",
                layers={"vdda": METAL1, "vss": METAL1})
