"""Layout of the mirror's sleep devices: the reference pin's gate and clamp, the gate line's pull-up and the vc clamp."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parts
from parts import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD

CLAMP = {"w": "0.5u", "l": "0.13u", "ng": 1}
PASS_N = {"w": "0.3u", "l": "0.13u", "ng": 1}
PASS_P = {"w": "0.5u", "l": "2u", "ng": 1}
GATE_OFF = {"w": "0.3u", "l": "0.5u", "ng": 1}
VC_OFF = {"w": "0.3u", "l": "0.13u", "ng": 1}

WIDTH = 9.8
HEIGHT = 8.8
RAIL = 0.8
TRACK = 0.2
WIRE = 0.3

# strips of a PCell device, from its origin; the right strip and the poly's right edge move with L
LEFT = 0.15
POLY_LEFT = 0.34
POLY_END = 0.18
STACK_PITCH = 0.51

# n row above the vss rail, p row under the vdda rail
N_Y = 2.0
P_Y = 6.3
CLAMP_X = 1.0
PASS_N_X = 3.0
VC_OFF_X = 8.6
GATE_OFF_X = 3.0
PASS_P_X = 5.2

# gate contacts sit left of their device, below the n row and above the p row
CONTACT_OFFSET = 0.45
N_CONTACT_Y = 1.4
P_CONTACT_Y = 7.4

# Metal3 tracks between the rows
IBIAS_Y = 4.1
GATE_Y = 4.8
GATE_EXIT_X = 1.5

# terminal pads beyond the diffusion, staggered so that neighbouring pads keep their spacing
NEAR = 0.35
FAR = 0.95


def width(params):
    return float(params["w"].rstrip("u"))


def length(params):
    return float(params["l"].rstrip("u"))


def right(params):
    """Centre of the right contact strip."""
    return POLY_LEFT + length(params) + 0.19


def poly_right(params):
    return POLY_LEFT + length(params)


def gate_contact(cell, x, y_device, y_contact, params, upper):
    """Poly from the device's gate to a contact left of it, with a via stack up to `upper`."""
    contact_x = x - CONTACT_OFFSET
    if y_contact < y_device:
        end = y_device - POLY_END
    else:
        end = y_device + width(params) + POLY_END
    parts.rect(cell, GATPOLY, x + POLY_LEFT, min(end, y_contact), x + poly_right(params), max(end, y_contact))
    parts.rect(cell, GATPOLY, contact_x, y_contact - 0.065, x + poly_right(params), y_contact + 0.065)
    parts.poly_contact(cell, contact_x, y_contact)
    parts.via(cell, METAL1, upper, contact_x, y_contact)
    return contact_x


def terminal(cell, x, y_from, y_pad):
    """A strip extended in Metal1 to a Via1 pad beyond the device."""
    parts.rect(cell, METAL1, x - 0.08, min(y_from, y_pad), x + 0.08, max(y_from, y_pad))
    parts.via(cell, METAL1, METAL2, x, y_pad)


def m2(cell, x, y1, y2):
    """A Metal2 column; a short one is drawn as wide as its pads, so that no notch is left between them."""
    half = parts.METAL_PAD / 2 if abs(y2 - y1) < 0.8 else TRACK / 2
    parts.rect(cell, METAL2, x - half, min(y1, y2), x + half, max(y1, y2))


def draw(layout):
    cell = layout.create_cell("lpw_sleep")

    # vss rail over a ptap strip
    parts.rect(cell, METAL1, 0, 0, WIDTH, RAIL)
    parts.rect(cell, ACTIV, 0.2, 0.25, WIDTH - 0.2, 0.55)
    parts.rect(cell, PSD, 0.17, 0.22, WIDTH - 0.17, 0.58)
    parts.contacts(cell, CONT, 0.27, 0.25, WIDTH - 0.27, 0.55)

    # devices
    parts.device(layout, cell, "nmos", CLAMP, CLAMP_X, N_Y)
    # the pass gate's n half is a stacked pair on one diffusion, because it sees all of vdda in sleep
    parts.device(layout, cell, "nmos", PASS_N, PASS_N_X, N_Y)
    parts.device(layout, cell, "nmos", PASS_N, PASS_N_X + STACK_PITCH, N_Y)
    parts.device(layout, cell, "nmos", VC_OFF, VC_OFF_X, N_Y)
    parts.device(layout, cell, "pmos", GATE_OFF, GATE_OFF_X, P_Y)
    parts.device(layout, cell, "pmos", PASS_P, PASS_P_X, P_Y)

    # sources on vss
    for x in (CLAMP_X, VC_OFF_X):
        parts.rect(cell, METAL1, x + LEFT - 0.08, RAIL - 0.1, x + LEFT + 0.08, N_Y + 0.1)

    # sleep: clamp, vc clamp and the p half of the pass gate, joined on Metal3 under the n row
    sleep_left = gate_contact(cell, CLAMP_X, N_Y, N_CONTACT_Y, CLAMP, METAL3)
    sleep_right = gate_contact(cell, VC_OFF_X, N_Y, N_CONTACT_Y, VC_OFF, METAL3)
    parts.wire(cell, METAL3, [(sleep_left, N_CONTACT_Y), (sleep_right, N_CONTACT_Y)], WIRE)
    pass_p_gate = gate_contact(cell, PASS_P_X, P_Y, P_CONTACT_Y, PASS_P, METAL2)
    m2(cell, pass_p_gate, N_CONTACT_Y, P_CONTACT_Y)
    parts.via(cell, METAL2, METAL3, pass_p_gate, N_CONTACT_Y)
    m2(cell, sleep_left, 0, N_CONTACT_Y)

    # sleep_b: the n half of the pass gate and the gate line's pull-up, one Metal2 column
    sleep_b_x = gate_contact(cell, PASS_N_X, N_Y, N_CONTACT_Y, PASS_N, METAL2)
    upper = PASS_N_X + STACK_PITCH
    parts.rect(cell, GATPOLY, upper + POLY_LEFT, N_CONTACT_Y - 0.065, upper + poly_right(PASS_N), N_Y - POLY_END)
    parts.rect(cell, GATPOLY, PASS_N_X + poly_right(PASS_N), N_CONTACT_Y - 0.065, upper + POLY_LEFT,
               N_CONTACT_Y + 0.065)
    # the shared strip alone is under Metal1's least area
    parts.rect(cell, METAL1, upper + LEFT - 0.08, N_Y - 0.3, upper + LEFT + 0.08, N_Y + width(PASS_N))
    gate_contact(cell, GATE_OFF_X, P_Y, P_CONTACT_Y, GATE_OFF, METAL2)
    m2(cell, sleep_b_x, 0, P_CONTACT_Y)

    # ibias: clamp drain and the pass gate's reference side, on a Metal3 track out to the left edge
    n_top = N_Y + width(PASS_N)
    p_bottom = P_Y
    ibias_points = [(CLAMP_X + right(CLAMP), N_Y + width(CLAMP), N_Y + width(CLAMP) + FAR),
                    (PASS_N_X + LEFT, n_top, n_top + NEAR)]
    for x, y_from, y_pad in ibias_points:
        terminal(cell, x, y_from, y_pad)
        m2(cell, x, y_pad, IBIAS_Y)
        parts.via(cell, METAL2, METAL3, x, IBIAS_Y)
    terminal(cell, PASS_P_X + LEFT, p_bottom, p_bottom - NEAR)
    m2(cell, PASS_P_X + LEFT, p_bottom - NEAR, IBIAS_Y)
    parts.via(cell, METAL2, METAL3, PASS_P_X + LEFT, IBIAS_Y)
    parts.wire(cell, METAL3, [(WIRE / 2, IBIAS_Y), (PASS_P_X + LEFT, IBIAS_Y)], WIRE)

    # gate line: the pass gate's other side and the pull-up's drain, on a Metal3 track, out at the top
    pass_n_gate = PASS_N_X + STACK_PITCH + right(PASS_N)
    pass_p_gate_side = PASS_P_X + right(PASS_P)
    terminal(cell, pass_n_gate, n_top, n_top + FAR)
    m2(cell, pass_n_gate, n_top + FAR, GATE_Y)
    terminal(cell, GATE_OFF_X + LEFT, p_bottom, p_bottom - NEAR)
    m2(cell, GATE_OFF_X + LEFT, p_bottom - NEAR, GATE_Y)
    terminal(cell, pass_p_gate_side, p_bottom, p_bottom - FAR)
    m2(cell, pass_p_gate_side, p_bottom - FAR, GATE_Y)
    for x in (GATE_EXIT_X, GATE_OFF_X + LEFT, pass_n_gate, pass_p_gate_side):
        parts.via(cell, METAL2, METAL3, x, GATE_Y)
    parts.wire(cell, METAL3, [(GATE_EXIT_X, GATE_Y), (pass_p_gate_side, GATE_Y)], WIRE)
    m2(cell, GATE_EXIT_X, GATE_Y, HEIGHT)

    # vc clamp's drain straight up to the top edge
    vc_x = VC_OFF_X + right(VC_OFF)
    terminal(cell, vc_x, N_Y + width(VC_OFF), N_Y + width(VC_OFF) + NEAR)
    m2(cell, vc_x, N_Y + width(VC_OFF) + NEAR, HEIGHT)

    # pull-up source to the vdda rail, n-well with its tap under the rail
    rail_y = HEIGHT - RAIL
    source_x = GATE_OFF_X + right(GATE_OFF)
    parts.rect(cell, METAL1, source_x - 0.08, P_Y + width(GATE_OFF) - 0.1, source_x + 0.08, rail_y + 0.1)
    pass_p_end = PASS_P_X + poly_right(PASS_P) + 0.34
    parts.nwell_tap(cell, GATE_OFF_X, rail_y + 0.25, pass_p_end, rail_y + 0.55)
    parts.rect(cell, NWELL, GATE_OFF_X - 0.31, P_Y - 0.31, pass_p_end + 0.31, HEIGHT)
    parts.rect(cell, METAL1, 0, rail_y, WIDTH, HEIGHT)

    pins = {
        "ibias": parts.box(0, IBIAS_Y - WIRE / 2, WIRE, IBIAS_Y + WIRE / 2),
        "gate": parts.box(GATE_EXIT_X - TRACK / 2, HEIGHT - WIRE, GATE_EXIT_X + TRACK / 2, HEIGHT),
        "vc": parts.box(vc_x - TRACK / 2, HEIGHT - WIRE, vc_x + TRACK / 2, HEIGHT),
        "sleep": parts.box(sleep_left - TRACK / 2, 0, sleep_left + TRACK / 2, WIRE),
        "sleep_b": parts.box(sleep_b_x - TRACK / 2, 0, sleep_b_x + TRACK / 2, WIRE),
        "vdda": parts.box(0, rail_y, WIDTH, HEIGHT),
        "vss": parts.box(0, 0, WIDTH, RAIL),
    }
    return cell, pins


if __name__ == "__main__":
    layout = parts.new_layout()
    cell, pins = draw(layout)
    parts.write(cell, pins, Path(__file__).resolve().parent.parent / "build" / "gds" / "lpw_sleep.gds",
                layers={"ibias": METAL3, "vdda": METAL1, "vss": METAL1})
