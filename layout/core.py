# =============================================================================
# core.py    placement and wiring of the core from its netlists
# =============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT  = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
CELLS = [ROOT / "cells" / name for name in ("pfd.spice", "cp.spice", "core.spice")]
PORTS = "ref div out dum ibp vcn vcp trim0 trim1 vdd vss".split()

# -----------------------------------------------------------------------------
# Source array: matched rows placed by hand, instances of cp
# -----------------------------------------------------------------------------

# Dummies (D*) copy the device to their right and tie every terminal to the
# row's supply. Nets and sizes of the others come from the netlist.
SOURCE_ROWS = {
    "n_source":  ["Dn1", "XMdn1", "XMdn2", "XMnref", "XMdn3", "XMnleg", "XMdn4", "XMdn5", "Dn2"],
    "n_cascode": ["XMnrefc", "XMdno", "XMdnd", "XMnlegc"],
    "p_cascode": ["XMpdc", "XMupo", "XMupd"],
    "p_source":  ["Dp1", "XMup1", "XMup2", "XMpd", "XMup3", "XMup4", "XMup5", "Dp2"],
}

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# -----------------------------------------------------------------------------
# Layers and rule values (um)
# -----------------------------------------------------------------------------

ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
VIA3    = (49, 0)
METAL4  = (50, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
M3_TEXT = (30, 25)

CONT_SIZE    = 0.16
VIA_SIZE     = 0.19
VIA_PAD      = 0.29
PAD_HEIGHT   = 0.36
STUB         = 0.20
TRACK        = 0.30
PITCH        = 0.60
BAR_OVERHANG = 0.10
GATE_VIA     = 0.40
STACK_PAD    = (0.28, 0.52)
TIE_HEIGHT   = 0.50
TIE_GAP      = 1.20
ROW_GAP      = 0.80
ROW_WIDTH    = 60.0
CHANNEL_MIN  = 2.40
WELL_MARGIN  = 0.40


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def read_subcircuits(paths):
    """Subcircuits by name: ports and element lines, each with its section.

    A section starts at a ruled comment line.
    """
    subcircuits, current, section = {}, None, 0
    for path in paths:
        lines = []
        for raw in path.read_text().splitlines():
            line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif re.match(r"\*\s*[-=]{20}", line):
                lines.append("*section")
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == "*section":
                section += 1
            elif keyword == ".subckt":
                current = subcircuits.setdefault(words[1], {"ports": words[2:], "elements": []})
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current["elements"].append((section, words))
    return subcircuits


def flatten(subcircuits, name, nets, path=""):
    """Devices of a subcircuit as (path, model, terminal nets, parameters)."""
    local = dict(zip(subcircuits[name]["ports"], nets))
    devices = []
    for section, words in subcircuits[name]["elements"]:
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if words[0][0].upper() != "X":
            raise SystemExit(f"no layout rule for element {words[0]} in {name}")
        model = positional[-1]
        connected = [local.get(net, f"{path}{net}") for net in positional[:-1]]
        if model in subcircuits:
            devices += flatten(subcircuits, model, connected, f"{path}{words[0]}/")
        elif model in MODELS:
            drain, gate, source, bulk = connected
            params["section"] = section
            devices.append((f"{path}{words[0]}", MODELS[model],
                            {"d": drain, "g": gate, "s": source, "b": bulk}, params))
        else:
            raise SystemExit(f"no layout rule for model {model} of {path}{words[0]}")
    return devices


# -----------------------------------------------------------------------------
# Device cells, one PCell at a time in the kit's Python
# -----------------------------------------------------------------------------

PCELL = """
import json, os, sys
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import pya, sg13g2_pycell_lib
for name, kind, params, path in json.loads(sys.argv[1]):
    layout = pya.Layout()
    cell = layout.create_cell(kind, "SG13_dev", params)
    cell.flatten(True)
    cell.name = name
    layout.write(path)
"""


def cell_name(kind, params):
    text = f"{kind}_w{params['w']}_l{params['l']}_ng{params['ng']}"
    return text.replace(".", "p")


def device_cells(keys):
    folder = BUILD / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(cell_name(kind, dict(params)), kind, dict(params), str(folder / f"{cell_name(kind, dict(params))}.gds"))
            for kind, params in keys]
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    subprocess.run([python, "-c", PCELL, json.dumps(jobs)], check=True)
    cells = {}
    for key, (name, _, _, path) in zip(keys, jobs):
        cells[key] = next(cell for cell in gdstk.read_gds(path).cells if cell.name == name)
    return cells


def layer_boxes(cell, layer):
    boxes = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x1, y1), (x2, y2) = polygon.bounding_box()
            boxes.add((round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3)))
    return sorted(boxes)


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

def via1(cell, x, y):
    """Via on a 0.16 um strip; the pad is taller to reach the Metal1 area."""
    half, pad = VIA_SIZE / 2, VIA_PAD / 2
    rect(cell, VIA1, x - half, y - half, x + half, y + half)
    rect(cell, METAL1, x - pad, y - PAD_HEIGHT / 2, x + pad, y + PAD_HEIGHT / 2)


def via2(cell, x, y):
    half = VIA_SIZE / 2
    rect(cell, VIA2, x - half, y - half, x + half, y + half)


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


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def draw_row(cells, row, name):
    """Place devices from the left in a cell of their own.

    Returns the cell, its terminals and its height. A terminal is (net, x, y),
    the foot of the stub that leaves the row for the net's track. Each gate
    gets a poly bar beyond its fingers, and its bus leaves the device on the
    right so that its stub clears the strips.
    """
    cell_row = gdstk.Cell(name)
    x = 0.0
    terminals, height = [], 0.0
    for _, key, nets in row:
        cell = cells[key]
        activ = max(layer_boxes(cell, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        shift = x - activ[0]
        cell_row.add(gdstk.Reference(cell, (shift, -activ[1])))
        gates = layer_boxes(cell, GATPOLY)
        strips = sorted({(box[0], box[2]): box for box in layer_boxes(cell, METAL1)}.values())

        # sources and drains alternate from the left
        for index, (sx1, sy1, sx2, sy2) in enumerate(strips):
            net = nets["s"] if index % 2 == 0 else nets["d"]
            xc = shift + (sx1 + sx2) / 2
            yc = max(sy1 + PAD_HEIGHT / 2, sy2 - 0.2)
            via1(cell_row, xc, yc)
            terminals.append((net, xc, yc))

        # poly bar and gate bus
        bar = (activ[3] + 0.20, activ[3] + 0.60)
        rect(cell_row, GATPOLY, shift + gates[0][0] - BAR_OVERHANG, gates[0][3],
             shift + gates[-1][2] + BAR_OVERHANG, bar[1])
        for gx1, _, gx2, _ in gates:
            middle = shift + (gx1 + gx2) / 2
            rect(cell_row, CONT, middle - CONT_SIZE / 2, bar[0] + 0.12, middle + CONT_SIZE / 2, bar[0] + 0.28)
        xv = x + (activ[2] - activ[0]) + GATE_VIA
        rect(cell_row, METAL1, shift + gates[0][0] - BAR_OVERHANG, bar[0] + 0.06, xv + 0.15, bar[0] + 0.34)
        via1(cell_row, xv, bar[0] + 0.20)
        terminals.append((nets["g"], xv, bar[0] + 0.20))

        height = max(height, activ[3] + 0.60)
        x = xv + 0.15 + ROW_GAP
    return cell_row, terminals, x - ROW_GAP, height


def key_of(params):
    return tuple(sorted((name, params[name]) for name in ("w", "l", "ng")))


def build_rows(devices, cells):
    """Stack from the bottom as (rows, tie kind, bulk); a pair shares a channel.

    The NMOS source array and its cascodes lie at the bottom, the PMOS ones
    at the top. Between them the logic stands in pairs, an NMOS row under its
    channel and a flipped PMOS row over it, so that most of its nets need one
    track. PMOS on a bulk other than vdd gets rows and a well of its own.
    """
    by_name = {path.split("/")[-1]: (path, kind, nets, params) for path, kind, nets, params in devices
               if path.startswith("Xcp/")}
    placed = set()

    def source_row(names):
        row = []
        for index, name in enumerate(names):
            if name.startswith("D"):
                neighbour = by_name[names[index + 1] if index + 1 < len(names) else names[index - 1]]
                supply = neighbour[2]["b"]
                row.append((name, (neighbour[1], key_of(neighbour[3])), {"d": supply, "g": supply, "s": supply}))
            else:
                path, kind, nets, params = by_name[name]
                placed.add(path)
                row.append((name, (kind, key_of(params)), nets))
        return row

    def width(device):
        (x1, _), (x2, _) = cells[(device[1], key_of(device[3]))].bounding_box()
        return x2 - x1 + GATE_VIA + 0.15 + ROW_GAP

    def entry(device):
        return (device[0], (device[1], key_of(device[3])), device[2])

    def logic_pairs(chosen):
        """Cut the devices in file order at each section and where a row is full."""
        pairs, pair, widths = [], ([], []), {"nmos": 0.0, "pmos": 0.0}
        for index, device in enumerate(chosen):
            new_section = index and device[3]["section"] != chosen[index - 1][3]["section"]
            if widths[device[1]] + width(device) > ROW_WIDTH or (new_section and any(pair)):
                pairs.append(pair)
                pair, widths = ([], []), {"nmos": 0.0, "pmos": 0.0}
            pair[device[1] == "pmos"].append(entry(device))
            widths[device[1]] += width(device)
        return pairs + [pair]

    source = {name: source_row(names) for name, names in SOURCE_ROWS.items()}
    stack = [([source["n_source"]], "vss"), ([source["n_cascode"]], "vss")]
    rest = [device for device in devices if device[0] not in placed]

    for path, kind, nets, _ in rest:
        if kind == "nmos" and nets["b"] != "vss":
            raise SystemExit(f"{path}: NMOS bulk {nets['b']}, the substrate is vss")
    paired = [device for device in rest if device[1] == "nmos" or device[2]["b"] == "vdd"]
    for nmos, pmos in logic_pairs(paired):
        stack.append(([row for row in (nmos, pmos) if row], "vss" if nmos else "vdd"))
    wells = [device for device in rest if device not in paired]
    for bulk in sorted({device[2]["b"] for device in wells}):
        row = [entry(device) for device in wells if device[2]["b"] == bulk]
        stack.append(([row], bulk))

    stack += [([source["p_cascode"]], "vdd"), ([source["p_source"]], "vdd")]
    return stack


# -----------------------------------------------------------------------------
# Stubs
# -----------------------------------------------------------------------------

def stack_up(cell, x, y):
    """Metal2 and Metal3 pads with vias up to Metal4 at a terminal."""
    half = VIA_SIZE / 2
    for layer in (METAL2, METAL3):
        rect(cell, layer, x - STACK_PAD[0] / 2, y - STACK_PAD[1] / 2, x + STACK_PAD[0] / 2, y + STACK_PAD[1] / 2)
    for layer in (VIA2, VIA3):
        rect(cell, layer, x - half, y - half, x + half, y + half)


def stub(cell, layer, via, x, y, track_y):
    low, high = min(y, track_y), max(y, track_y)
    rect(cell, layer, x - STUB / 2, low - 0.145, x + STUB / 2, high + 0.145)
    half = VIA_SIZE / 2
    rect(cell, via, x - half, track_y - half, x + half, track_y + half)


# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------

def build(path):
    subcircuits = read_subcircuits(CELLS)
    devices = flatten(subcircuits, "core", subcircuits["core"]["ports"])
    keys = sorted({(kind, key_of(params)) for _, kind, _, params in devices})
    cells = device_cells(keys)

    library = gdstk.Library("drumcp", unit=1e-6, precision=1e-9)
    for cell in cells.values():
        library.add(cell)
    top = library.new_cell("core")

    # rows upward: tie, row, channel and, in a pair, the flipped PMOS row and its tie
    y = 0.0
    tracks, ties = {}, []
    for index, (rows, bulk) in enumerate(build_rows(devices, cells)):
        drawn = [draw_row(cells, row, f"row{index}_{side}") for side, row in enumerate(rows)]
        for cell_row, *_ in drawn:
            library.add(cell_row)
        lone_pmos = len(rows) == 1 and bulk != "vss"
        well_gap = 1.0 if lone_pmos or len(rows) == 2 else 0.0
        y += well_gap if lone_pmos else 0.0
        ties.append(("ntap" if lone_pmos else "ptap", bulk, y, drawn[0][2]))
        y0 = y + TIE_HEIGHT + TIE_GAP
        cell_row, terminals, right, height = drawn[0]
        top.add(gdstk.Reference(cell_row, (0, y0)))
        feet = [(net, tx, y0 + ty, METAL2, VIA2) for net, tx, ty in terminals]
        if lone_pmos:
            rect(top, NWELL, -0.5 - WELL_MARGIN, y - WELL_MARGIN, right + 0.5 + WELL_MARGIN, y0 + height)
        channel = y0 + height + 0.6

        # the NMOS row of a pair reaches its tracks on Metal4
        if len(rows) == 2:
            feet = [(net, tx, ty, METAL4, VIA3) for net, tx, ty, _, _ in feet]
            for net, tx, ty, _, _ in feet:
                stack_up(top, tx, ty)

        nets = list(dict.fromkeys([foot[0] for foot in feet] +
                                  [net for net, _, _ in (drawn[1][1] if len(rows) == 2 else [])]))
        channel_top = channel + max(len(nets) * PITCH, CHANNEL_MIN)
        if len(rows) == 2:
            cell_row, terminals, right_p, height_p = drawn[1]
            mirror = channel_top + 0.6 + height_p
            top.add(gdstk.Reference(cell_row, (0, mirror), x_reflection=True))
            feet += [(net, tx, mirror - ty, METAL2, VIA2) for net, tx, ty in terminals]
            tie_y = mirror + TIE_GAP
            ties.append(("ntap", "vdd", tie_y, right_p))
            rect(top, NWELL, -0.5 - WELL_MARGIN, mirror - height_p, right_p + 0.5 + WELL_MARGIN,
                 tie_y + TIE_HEIGHT + WELL_MARGIN)
            channel_top = tie_y + TIE_HEIGHT + well_gap

        for order, net in enumerate(nets):
            track_y = channel + order * PITCH
            xs = [foot[1] for foot in feet if foot[0] == net]
            tracks.setdefault(net, []).append([min(xs), max(xs), track_y])
            for name, tx, ty, layer, via in feet:
                if name == net:
                    stub(top, layer, via, tx, ty, track_y)
        y = channel_top + 0.6

    # spines on the left join a net's tracks and ties
    tied = {bulk for _, bulk, _, _ in ties}
    spined = sorted(net for net in tracks if len(tracks[net]) > 1 or net in tied)
    spine_x = {net: -2.0 - index * PITCH for index, net in enumerate(spined)}
    for kind, bulk, tie_y, right in ties:
        tie(top, kind, -0.5, right + 0.5, tie_y)
        rect(top, METAL1, spine_x[bulk] - VIA_PAD / 2, tie_y + 0.07, -0.45, tie_y + TIE_HEIGHT - 0.07)
        via1(top, spine_x[bulk], tie_y + TIE_HEIGHT / 2)
        tracks[bulk].append([None, None, tie_y + TIE_HEIGHT / 2])

    for net, runs in tracks.items():
        for run in runs:
            x1, x2, track_y = run
            if x1 is None:
                continue
            if net in spine_x:
                x1 = spine_x[net]
                via2(top, x1, track_y)
            x2 = max(x2, x1 + 0.35)
            rect(top, METAL3, x1 - 0.15, track_y - TRACK / 2, x2 + 0.15, track_y + TRACK / 2)
        if net in spine_x:
            ys = [run[2] for run in runs]
            rect(top, METAL2, spine_x[net] - TRACK / 2, min(ys) - 0.2, spine_x[net] + TRACK / 2, max(ys) + 0.2)

    # port labels on each port's first track
    for net in PORTS:
        x1, _, track_y = next(run for run in tracks[net] if run[0] is not None)
        x = spine_x[net] + 0.3 if net in spine_x else x1
        top.add(gdstk.Label(net, (x, track_y), layer=M3_TEXT[0], texttype=M3_TEXT[1]))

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
