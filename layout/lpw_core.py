"""Layout of lpw_core: the mirror array above, the input pair and the detector below it."""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parts
from parts import METAL1, METAL2, METAL3

import lpw_detector
import lpw_input
import lpw_mirror
import lpw_sleep

GDS = Path(__file__).resolve().parent.parent / "build" / "gds" / "lpw_core.gds"

# block origins in um
MIRROR_Y = 9.8
SLEEP_X = 8.0
DETECTOR_X = 36.5

# routing channel between the input pair and the mirror
VC_Y = 7.3
WIRE = 0.3
STRAP = 0.6
INPUT_VDDA_X = 1.5
INPUT_VSS_X = 3.3
DETECTOR_VDDA_X = 47.5
SLEEP_VDDA_X = 16.2

# gate line from the mirror to the sleep devices, under the mirror
GATE_LINE_Y = 9.4
IBIAS_X = 7.6

# starving leg from the mirror to the detector, on Metal3 over the boost tracks
STARVE_Y = 8.6


def place(top, cell, pins, x, y):
    """Places a block and returns its pins as boxes in um, in the top cell's coordinates."""
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(x * parts.UM), round(y * parts.UM))))
    return {name: db.DBox(pin.left / parts.UM + x, pin.bottom / parts.UM + y,
                          pin.right / parts.UM + x, pin.top / parts.UM + y) for name, pin in pins.items()}


def strap(cell, layer, x, y1, y2, width):
    parts.rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


def draw(layout):
    top = layout.create_cell("lpw_core")
    mirror = place(top, *lpw_mirror.draw(layout), 0, MIRROR_Y)
    front = place(top, *lpw_input.draw(layout), 0, 0)
    detector = place(top, *lpw_detector.draw(layout), DETECTOR_X, 0)
    sleep = place(top, *lpw_sleep.draw(layout), SLEEP_X, 0)

    # vc: input pair, mirror and detector on one Metal3 run through the channel
    input_vc, mirror_vc, detector_vc = front["vc"].center(), mirror["vc"].center(), detector["vc"].center()
    parts.wire(top, METAL3, [(input_vc.x, input_vc.y), (input_vc.x, VC_Y), (detector_vc.x, VC_Y),
                             (detector_vc.x, detector_vc.y)], WIRE)
    parts.wire(top, METAL3, [(mirror_vc.x, VC_Y), (mirror_vc.x, mirror_vc.y)], WIRE)
    for point in (input_vc, mirror_vc, detector_vc):
        parts.via(top, METAL2, METAL3, point.x, point.y)
    sleep_vc = sleep["vc"].center()
    parts.via(top, METAL2, METAL3, sleep_vc.x, VC_Y)

    # gate line from the mirror down to the sleep devices
    mirror_gate, sleep_gate = mirror["gate"].center(), sleep["gate"].center()
    parts.wire(top, METAL2, [(sleep_gate.x, sleep_gate.y), (sleep_gate.x, GATE_LINE_Y),
                             (mirror_gate.x, GATE_LINE_Y), (mirror_gate.x, mirror_gate.y)], WIRE)

    # ibias from the sleep devices down to the bottom edge
    sleep_ibias = sleep["ibias"].center()
    parts.wire(top, METAL3, [(IBIAS_X, sleep_ibias.y), (sleep_ibias.x, sleep_ibias.y)], WIRE)
    parts.via(top, METAL2, METAL3, IBIAS_X, sleep_ibias.y)
    parts.rect(top, METAL2, IBIAS_X - WIRE / 2, 0, IBIAS_X + WIRE / 2, sleep_ibias.y)

    # starving leg over to the detector
    mirror_starve, detector_starve = mirror["starve"].center(), detector["starve"].center()
    parts.wire(top, METAL2, [(mirror_starve.x, mirror_starve.y), (mirror_starve.x, STARVE_Y)], WIRE)
    parts.wire(top, METAL2, [(detector_starve.x, detector_starve.y), (detector_starve.x, STARVE_Y)], WIRE)
    parts.wire(top, METAL3, [(mirror_starve.x, STARVE_Y), (detector_starve.x, STARVE_Y)], WIRE)
    for x in (mirror_starve.x, detector_starve.x):
        parts.via(top, METAL2, METAL3, x, STARVE_Y)

    # boost controls down to the bottom edge
    for name in ("boost", "boost_b"):
        pin = mirror[name]
        parts.rect(top, METAL2, pin.left, 0, pin.right, pin.top)

    # trip out to the right edge on Metal3
    trip = detector["trip"].center()
    right = mirror["vdda"].right
    parts.via(top, METAL2, METAL3, trip.x, trip.y)
    parts.wire(top, METAL3, [(trip.x, trip.y), (right - STRAP / 2, trip.y)], STRAP)

    # vss: one Metal1 rail under both lower blocks, a Metal3 strap up to the mirror's strap
    vss_rail = front["vss"]
    parts.rect(top, METAL1, 0, vss_rail.bottom, detector["vss"].right, vss_rail.top)
    mirror_vss = mirror["vss"].center().y
    strap(top, METAL3, INPUT_VSS_X, vss_rail.center().y, mirror_vss, STRAP)
    parts.via(top, METAL2, METAL3, INPUT_VSS_X, vss_rail.center().y)
    parts.via(top, METAL1, METAL3, INPUT_VSS_X, mirror_vss)

    # vdda: Metal3 straps from the lower blocks' rails up to the mirror's top strap
    mirror_vdda = mirror["vdda"].center().y
    for x, rail in ((INPUT_VDDA_X, front["vdda"]), (DETECTOR_VDDA_X, detector["vdda"])):
        strap(top, METAL3, x, rail.center().y, mirror_vdda, STRAP)
        parts.via(top, METAL2, METAL3, x, rail.center().y)
        parts.via(top, METAL2, METAL3, x, mirror_vdda)
    sleep_rail = sleep["vdda"].center().y
    strap(top, METAL3, SLEEP_VDDA_X, sleep_rail, mirror_vdda, STRAP)
    parts.via(top, METAL1, METAL3, SLEEP_VDDA_X, sleep_rail)
    parts.via(top, METAL2, METAL3, SLEEP_VDDA_X, mirror_vdda)

    # ports
    ports = {
        "vdda": (METAL2, mirror["vdda"]),
        "vss": (METAL2, front["vss"]),
        "pd": (METAL2, front["pd"]),
        "pd_gate": (METAL2, front["pd_gate"]),
        "ibias": (METAL2, db.DBox(IBIAS_X - WIRE / 2, 0, IBIAS_X + WIRE / 2, 0.5)),
        "sleep": (METAL2, sleep["sleep"]),
        "rst_b": (METAL2, detector["rst_b"]),
        "sleep_b": (METAL2, sleep["sleep_b"]),
        "rst": (METAL2, front["rst"]),
        "boost": (METAL2, db.DBox(mirror["boost"].left, 0, mirror["boost"].right, 0.5)),
        "boost_b": (METAL2, db.DBox(mirror["boost_b"].left, 0, mirror["boost_b"].right, 0.5)),
        "trip": (METAL3, db.DBox(right - STRAP, trip.y - STRAP / 2, right, trip.y + STRAP / 2)),
    }
    for name, (layer, pin) in ports.items():
        parts.pin(top, layer, name, pin.left, pin.bottom, pin.right, pin.top)
    return top


if __name__ == "__main__":
    layout = parts.new_layout()
    parts.write(draw(layout), {}, GDS)
