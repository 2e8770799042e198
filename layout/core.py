# =============================================================================
# core.py    placement and wiring of the pump source array
# =============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT  = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

# -----------------------------------------------------------------------------
# Devices: kit PCell and parameters
# -----------------------------------------------------------------------------

DEVICES = {
    "n_source":  ("nmos",  {"w": "10.5u", "l": "3u",    "ng": "1"}),
    "p_source":  ("pmos",  {"w": "17u",   "l": "1.2u",  "ng": "1"}),
    "n_out":     ("nmos",  {"w": "36u",   "l": "0.25u", "ng": "5"}),
    "n_ref":     ("nmos",  {"w": "7.2u",  "l": "0.25u", "ng": "1"}),
    "p_out":     ("pmos",  {"w": "110u",  "l": "0.25u", "ng": "10"}),
    "p_diode":   ("pmos",  {"w": "22u",   "l": "0.25u", "ng": "2"}),
}

# -----------------------------------------------------------------------------
# Placement: rows from the bottom, devices from the left
# -----------------------------------------------------------------------------

# row: y of the active bottom, spacing between devices, tie below and above
ROWS = {
    "n_source":  {"y":  0.0, "gap": 1.0},
    "n_cascode": {"y": 14.0, "gap": 1.0},
    "p_cascode": {"y": 28.0, "gap": 1.2},
    "p_source":  {"y": 42.0, "gap": 1.2},
}

# row: (instance, device, source, drain, gate); D* are dummies
PLACEMENT = {
    "n_source": [
        ("XDn1",    "n_source", "vss",         "vss",         "vss"),
        ("XMdn1",   "n_source", "vss",         "dn_drain",    "gate_n"),
        ("XMdn2",   "n_source", "vss",         "dn_drain",    "gate_n"),
        ("XMnref",  "n_source", "vss",         "ref_drain",   "gate_n"),
        ("XMdn3",   "n_source", "vss",         "dn_drain",    "gate_n"),
        ("XMnleg",  "n_source", "vss",         "leg_drain",   "gate_n"),
        ("XMdn4",   "n_source", "vss",         "dn_drain",    "gate_n"),
        ("XMdn5",   "n_source", "vss",         "dn_drain",    "gate_n"),
        ("XDn2",    "n_source", "vss",         "vss",         "vss"),
    ],
    "n_cascode": [
        ("XMnrefc", "n_ref",    "ref_drain",   "gate_n",      "vcn"),
        ("XMdno",   "n_out",    "dn_drain",    "out",         "gate_dn_out"),
        ("XMdnd",   "n_out",    "dn_drain",    "dum",         "gate_dn_dum"),
        ("XMnlegc", "n_ref",    "leg_drain",   "gate_p",      "vcn"),
    ],
    "p_cascode": [
        ("XMpdc",   "p_diode",  "diode_drain", "gate_p",      "vcp"),
        ("XMupo",   "p_out",    "up_drain",    "out",         "gate_up_out"),
        ("XMupd",   "p_out",    "up_drain",    "dum",         "gate_up_dum"),
    ],
    "p_source": [
        ("XDp1",    "p_source", "vdd",         "vdd",         "vdd"),
        ("XMup1",   "p_source", "vdd",         "up_drain",    "gate_p"),
        ("XMup2",   "p_source", "vdd",         "up_drain",    "gate_p"),
        ("XMpd",    "p_source", "vdd",         "diode_drain", "gate_p"),
        ("XMup3",   "p_source", "vdd",         "up_drain",    "gate_p"),
        ("XMup4",   "p_source", "vdd",         "up_drain",    "gate_p"),
        ("XMup5",   "p_source", "vdd",         "up_drain",    "gate_p"),
        ("XDp2",    "p_source", "vdd",         "vdd",         "vdd"),
    ],
}

# Metal2 tracks over each row, height above the active bottom
TRACKS = {
    "n_source":  {"vss": 1.0, "dn_drain": 3.0, "ref_drain": 5.0, "leg_drain": 7.0},
    "n_cascode": {"ref_drain": 0.8, "gate_n": 1.8, "dn_drain": 2.8, "out": 3.8, "dum": 4.8, "leg_drain": 5.8,
                  "gate_p": 6.6},
    "p_cascode": {"diode_drain": 1.5, "up_drain": 3.5, "out": 5.5, "dum": 7.5, "gate_p": 9.5},
    "p_source":  {"vdd": 1.5, "up_drain": 5.0, "diode_drain": 8.5},
}

# -----------------------------------------------------------------------------
# Layers and rule values (um)
# -----------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
M1_TEXT = (8, 25)

CONT_SIZE  = 0.16
VIA_SIZE   = 0.19
VIA_PAD    = 0.29
TRACK      = 0.40
POLY_BAR   = (0.20, 0.60)
BAR_OVERHANG = 0.10
GATE_BUS   = (0.32, 0.60)
TIE_HEIGHT = 0.5
TIE_GAP    = 1.2
ROW_MARGIN = 1.0


# -----------------------------------------------------------------------------
# Device cells, one PCell at a time in the kit's Python
# -----------------------------------------------------------------------------

PCELL = """
import json, os, sys
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import pya, sg13g2_pycell_lib
name, kind, params, path = sys.argv[1], sys.argv[2], json.loads(sys.argv[3]), sys.argv[4]
layout = pya.Layout()
cell = layout.create_cell(kind, "SG13_dev", params)
cell.flatten(True)
cell.name = name
layout.write(path)
"""


def device_cell(name, kind, params):
    path = BUILD / "devices" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    subprocess.run([python, "-c", PCELL, name, kind, json.dumps(params), str(path)], check=True)
    library = gdstk.read_gds(str(path))
    return next(cell for cell in library.cells if cell.name == name)


def layer_boxes(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x1, y1), (x2, y2) = polygon.bounding_box()
            boxes.append((x1, y1, x2, y2))
    return boxes


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def via(cell, x, y):
    half, pad = VIA_SIZE / 2, VIA_PAD / 2
    rect(cell, VIA1, x - half, y - half, x + half, y + half)
    rect(cell, METAL1, x - pad, y - pad, x + pad, y + pad)


def gate_contacts(cell, x0, y0, gates, height):
    """Poly bar over the fingers with one contact on each."""
    bar = (y0 + height + POLY_BAR[0], y0 + height + POLY_BAR[1])
    rect(cell, GATPOLY, x0 + gates[0][0] - BAR_OVERHANG, y0 + gates[0][3], x0 + gates[-1][2] + BAR_OVERHANG, bar[1])
    for gx1, _, gx2, _ in gates:
        middle = x0 + (gx1 + gx2) / 2
        rect(cell, CONT, middle - CONT_SIZE / 2, bar[0] + 0.12, middle + CONT_SIZE / 2, bar[0] + 0.12 + CONT_SIZE)
    return bar


def tie(cell, kind, x1, x2, y):
    """Substrate or well tie strip with a contact every 0.36 um."""
    rect(cell, ACTIV, x1, y, x2, y + TIE_HEIGHT)
    rect(cell, METAL1, x1 + 0.05, y + 0.07, x2 - 0.05, y + TIE_HEIGHT - 0.07)
    if kind == "ptap":
        rect(cell, PSD, x1 - 0.03, y - 0.03, x2 + 0.03, y + TIE_HEIGHT + 0.03)
    count = int((x2 - x1 - 0.3) / 0.36)
    for index in range(count):
        cx = x1 + 0.25 + index * 0.36
        rect(cell, CONT, cx, y + 0.17, cx + CONT_SIZE, y + 0.33)


def draw_row(top, cells, row, spec):
    """Place one row; return its extent and the tracks' x ends."""
    x = 0.0
    y0 = spec["y"]
    extent = []
    strips_by_net = {}
    gate_bus = []
    for instance, device, source, drain, gate in PLACEMENT[row]:
        cell = cells[device]
        top.add(gdstk.Reference(cell, (x, y0)))
        activ = max(layer_boxes(cell, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        height = activ[3]
        strips = sorted(box for box in layer_boxes(cell, METAL1) if box[3] - box[1] > 1.0)
        strips = sorted({(round(box[0], 3), box[1], round(box[2], 3), box[3]) for box in strips})
        gates = sorted({box for box in layer_boxes(cell, GATPOLY)})

        # sources and drains alternate from the left
        for index, (sx1, _, sx2, _) in enumerate(strips):
            net = source if index % 2 == 0 else drain
            strips_by_net.setdefault(net, []).append(x + (sx1 + sx2) / 2)

        bar = gate_contacts(top, x, y0, gates, height)
        gate_bus.append((x + gates[0][0] - BAR_OVERHANG, x + gates[-1][2] + BAR_OVERHANG, gate, bar, x + strips[0][0] if gate == source else None))
        (bx1, _), (bx2, _) = cell.bounding_box()
        extent.append((x + bx1, x + bx2))
        x += bx2 - bx1 + spec["gap"]

    # gate buses, joined across neighbours on one net
    for index, (gx1, gx2, net, bar, strip) in enumerate(gate_bus):
        y1, y2 = bar[0] + 0.06, bar[0] + 0.34
        if index + 1 < len(gate_bus) and gate_bus[index + 1][2] == net:
            gx2 = gate_bus[index + 1][0]
        rect(top, METAL1, gx1, y1, gx2, y2)

        # a dummy's gate is tied to its source strip
        if strip is not None:
            rect(top, METAL1, strip, y0, strip + 0.16, y2)
            rect(top, METAL1, strip, y1, gx1, y2)

    # tracks with a via at each strip of their net
    left, right = extent[0][0] - ROW_MARGIN, extent[-1][1] + ROW_MARGIN
    for net, height in TRACKS[row].items():
        xs = strips_by_net.get(net, [])
        if not xs:
            continue
        y = y0 + height
        rect(top, METAL2, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
        for sx in xs:
            via(top, sx, y)
    return left, right


def build(path):
    library = gdstk.Library("drumcp", unit=1e-6, precision=1e-9)
    cells = {name: device_cell(name, kind, params) for name, (kind, params) in DEVICES.items()}
    for cell in cells.values():
        library.add(cell)
    top = library.new_cell("core")

    extents = {row: draw_row(top, cells, row, spec) for row, spec in ROWS.items()}
    left = min(extent[0] for extent in extents.values())
    right = max(extent[1] for extent in extents.values())

    # substrate ties below and above each NMOS row
    for row in ("n_source", "n_cascode"):
        y = ROWS[row]["y"]
        tie(top, "ptap", left, right, y - TIE_GAP - TIE_HEIGHT)
    tie(top, "ptap", left, right, ROWS["n_cascode"]["y"] + 9.4)

    # one well over both PMOS rows, tied along its top
    well_bottom = ROWS["p_cascode"]["y"] - 2.4
    well_top = ROWS["p_source"]["y"] + 17.0 + 2.4
    rect(top, NWELL, left - 0.5, well_bottom, right + 0.5, well_top)
    tie(top, "ntap", left, right, well_top - 1.5)
    tie(top, "ntap", left, right, well_bottom + 1.0)

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


RENDER = """
import sys, klayout.lay as lay
view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.load_layer_props(sys.argv[3])
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 640, 480)
"""


def render(gds, png):
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    props = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    subprocess.run([python, "-c", RENDER, str(gds), str(png), str(props)], check=True)


def main():
    gds = build(BUILD / "core.gds")
    if "--png" in sys.argv:
        render(gds, ROOT / "doc" / "core.png")
    print(gds)


if __name__ == "__main__":
    main()
