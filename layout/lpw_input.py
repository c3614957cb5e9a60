"""Layout of the input pair: lpw_sense and lpw_switch inside one substrate ring."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parts
from parts import GATPOLY, METAL1, METAL2, NWELL, VIA1

SENSE = {"w": "3.5u", "l": "0.13u", "ng": 1}
SWITCH = {"w": "0.5u", "l": "0.13u", "ng": 1}
GUARD = {"w": "0.15u", "l": "0.5u", "ng": 1}

WIDTH = 5.86
HEIGHT = 6.2
RING_TOP = 3.65
RAIL = 0.8
WIRE = 0.5
TRACK = 0.3

# sense transistor, drawn on its side with the gate along x
SENSE_X = 4.75
SENSE_Y = 0.9
SENSE_GATE_Y = SENSE_Y + 0.405
SENSE_DRAIN_Y = SENSE_Y + 0.66
GATE_PAD_X = 0.77

# switch pair sharing the mid diffusion, guard above the ring
SWITCH_X = 0.8
SWITCH_Y = 2.05
MID_X = SWITCH_X + 0.66
RST_X = SWITCH_X + 1.27
RST_Y = SWITCH_Y + 0.9
GUARD_X = SWITCH_X + 0.81
GUARD_Y = 4.25
TAP_X = 0.5

VC_X = 4.3
TRUNK_X = 5.15
VSS_END = 4.7
VDDA_END = 3.8


def draw(layout):
    cell = layout.create_cell("lpw_input")

    # substrate ring and vss rail
    parts.substrate_ring(cell, 0.03, 0.03, WIDTH - 0.03, RING_TOP)
    parts.rect(cell, METAL1, 0, 0, WIDTH, RAIL)
    parts.rect(cell, METAL2, 0, 0, VSS_END, RAIL)
    parts.contacts(cell, VIA1, 0.3, RAIL / 2, VSS_END - 0.3, RAIL / 2, pitch=0.5)

    # sense transistor, source strip onto the rail
    parts.device(layout, cell, "nmos", SENSE, SENSE_X, SENSE_Y, rotation=1)
    parts.rect(cell, METAL1, SENSE_X - 3.5, RAIL - 0.05, SENSE_X, SENSE_Y + 0.1)

    # pd_gate: poly contact at the gate's left end, out to the left edge
    parts.poly_contact(cell, GATE_PAD_X, SENSE_GATE_Y)
    parts.rect(cell, GATPOLY, GATE_PAD_X, SENSE_GATE_Y - 0.065, SENSE_X - 3.6, SENSE_GATE_Y + 0.065)
    cell.shapes(layout.layer(*METAL1)).insert(parts.square(GATE_PAD_X, SENSE_GATE_Y, WIRE))
    parts.via(cell, METAL1, METAL2, GATE_PAD_X, SENSE_GATE_Y)
    parts.rect(cell, METAL2, 0, SENSE_GATE_Y - WIRE / 2, GATE_PAD_X + WIRE / 2, SENSE_GATE_Y + WIRE / 2)

    # switch pair: xmpd on the left, xmvc on the right
    # xmvc is placed over xmpd's drain contact, so the two share one small mid diffusion
    parts.device(layout, cell, "nmos", SWITCH, SWITCH_X, SWITCH_Y)
    parts.device(layout, cell, "nmos", SWITCH, SWITCH_X + 0.51, SWITCH_Y)

    # pd: source strip widened and taken to the left edge
    pd_y = SWITCH_Y + 0.25
    parts.rect(cell, METAL1, SWITCH_X - 0.29, SWITCH_Y, SWITCH_X + 0.23, SWITCH_Y + 0.5)
    parts.via(cell, METAL1, METAL2, SWITCH_X - 0.03, pd_y)
    parts.rect(cell, METAL2, 0, SWITCH_Y, SWITCH_X + 0.23, SWITCH_Y + 0.5)

    # vc: xmvc drain down to the sense drain, up to the top edge
    drain_x = SWITCH_X + 1.09
    parts.rect(cell, METAL1, drain_x, SENSE_DRAIN_Y - 0.08, drain_x + 0.2, SWITCH_Y + 0.1)
    parts.rect(cell, METAL1, VC_X - 0.145, SENSE_DRAIN_Y - 0.15, VC_X + 0.145, SENSE_DRAIN_Y + 0.15)
    cell.shapes(layout.layer(*VIA1)).insert(parts.square(VC_X, SENSE_DRAIN_Y, parts.VIA_SIZE))
    parts.rect(cell, METAL2, VC_X - WIRE / 2, SENSE_DRAIN_Y - 0.15, VC_X + WIRE / 2, HEIGHT)

    # rst: both switch gates joined above the pair
    parts.rect(cell, GATPOLY, SWITCH_X + 0.34, SWITCH_Y + 0.57, RST_X + 0.15, SWITCH_Y + 0.7)
    parts.rect(cell, GATPOLY, RST_X - 0.15, SWITCH_Y + 0.57, RST_X + 0.15, RST_Y)
    parts.poly_contact(cell, RST_X, RST_Y)
    parts.via(cell, METAL1, METAL2, RST_X, RST_Y)

    # rst down the right side to the bottom edge
    parts.wire(cell, METAL1, [(RST_X, RST_Y), (TRUNK_X, RST_Y)], TRACK)
    parts.via(cell, METAL1, METAL2, TRUNK_X, RST_Y)
    parts.rect(cell, METAL2, TRUNK_X - 0.2, 0, TRUNK_X + 0.2, RST_Y + 0.2)

    # mid: up from the shared strip to the guard's drain
    parts.rect(cell, METAL1, MID_X - 0.125, SWITCH_Y + 0.3, MID_X + 0.125, SWITCH_Y + 0.75)
    cell.shapes(layout.layer(*VIA1)).insert(parts.square(MID_X, SWITCH_Y + 0.6, parts.VIA_SIZE))

    # guard PMOS on its side, drain at the bottom, gate contact on the right
    parts.device(layout, cell, "pmos", GUARD, GUARD_X, GUARD_Y, rotation=1)
    guard_drain_y = GUARD_Y + 0.15
    guard_gate_y = GUARD_Y + 0.435
    parts.rect(cell, METAL1, MID_X - 0.15, guard_drain_y - 0.16, MID_X + 0.15, guard_drain_y + 0.16)
    cell.shapes(layout.layer(*VIA1)).insert(parts.square(MID_X, guard_drain_y, parts.VIA_SIZE))
    parts.rect(cell, METAL2, MID_X - TRACK / 2, SWITCH_Y + 0.45, MID_X + TRACK / 2, guard_drain_y + 0.15)
    parts.rect(cell, GATPOLY, GUARD_X, guard_gate_y - 0.065, RST_X, guard_gate_y + 0.065)
    parts.poly_contact(cell, RST_X, guard_gate_y)
    parts.via(cell, METAL1, METAL2, RST_X, guard_gate_y)
    parts.rect(cell, METAL2, RST_X - TRACK / 2, RST_Y, RST_X + TRACK / 2, guard_gate_y)

    # guard source and n-well tap to the vdda rail
    rail_y = HEIGHT - RAIL
    parts.rect(cell, METAL1, MID_X - 0.13, GUARD_Y + 0.64, MID_X + 0.13, rail_y)
    parts.nwell_tap(cell, TAP_X, GUARD_Y + 0.1, TAP_X + 0.3, GUARD_Y + 0.75)
    parts.rect(cell, METAL1, TAP_X, GUARD_Y + 0.1, TAP_X + 0.3, rail_y)
    parts.rect(cell, NWELL, TAP_X - 0.24, GUARD_Y - 0.31, GUARD_X + 0.31, GUARD_Y + 1.18)

    # vdda rail
    parts.rect(cell, METAL1, 0, rail_y, WIDTH, HEIGHT)
    parts.rect(cell, METAL2, 0, rail_y, VDDA_END, HEIGHT)
    parts.contacts(cell, VIA1, 0.3, rail_y + RAIL / 2, VDDA_END - 0.3, rail_y + RAIL / 2, pitch=0.5)

    pins = {
        "pd": parts.box(0, SWITCH_Y, WIRE, SWITCH_Y + WIRE),
        "pd_gate": parts.box(0, SENSE_GATE_Y - WIRE / 2, WIRE, SENSE_GATE_Y + WIRE / 2),
        "rst": parts.box(TRUNK_X - 0.2, 0, TRUNK_X + 0.2, WIRE),
        "vc": parts.box(VC_X - WIRE / 2, HEIGHT - WIRE, VC_X + WIRE / 2, HEIGHT),
        "vss": parts.box(0, 0, VSS_END, RAIL),
        "vdda": parts.box(0, rail_y, VDDA_END, HEIGHT),
    }
    return cell, pins


if __name__ == "__main__":
    layout = parts.new_layout()
    cell, pins = draw(layout)
    parts.write(cell, pins, Path(__file__).resolve().parent.parent / "build" / "gds" / "lpw_input.gds")
