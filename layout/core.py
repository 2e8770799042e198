# =============================================================================
# core.py    placement and wiring of the core from its netlists
# =============================================================================

import argparse
import json
import math
import os
import random
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path
from xml.etree import ElementTree

import gdstk

from layout.layers import (ACTIV, CONT, GATPOLY, M3_TEXT, METAL1, METAL2, METAL3, METAL4, MIM, NWELL, PSD,
                           TOPMETAL1, VIA1, VIA2, VIA3, VIA4)

ROOT  = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
CELLS = [ROOT / "cells" / name for name in ("pfd.spice", "cp.spice", "core.spice")]
PORTS = "ref div out dum ibp vcn vcp trim0 trim1 vdd vss".split()

# -----------------------------------------------------------------------------
# Source array: matched rows placed by hand, instances of cp
# -----------------------------------------------------------------------------

# Dummies (D*) copy the device to their right and tie every terminal to the
# row's supply. Nets and sizes of the others come from the netlist.
#
# The trim row holds input (in), fixed (tr), trim0 (tt0) and trim1 (tt1, tt2)
# units at positions 1 to 18. Input units and the trim1 pair lie in mirror
# pairs about the centre (9.5). The lone trim0 unit takes 10 and the fixed
# group 9, so that at code 01 and 11 the branch units, like the input units,
# average 9.5. At code 00 and 10 the branch is 1/14 and 1/18 pitch off.
SOURCE_ROWS = {
    "n_source":     ["Dn1", "XMdn1", "XMnleg", "XMdn2", "XMnref", "XMdn3", "XMdn4", "XMnleg2", "XMdn5", "Dn2"],
    "n_cascode":    ["XMnrefc", "XMdno", "XMdnd", "XMnlegc"],
    "p_cascode":    ["XMpdc", "XMupo", "XMupd"],
    "p_source":     ["Dp1", "XMup1", "XMpd", "XMup2", "XMup3", "XMup4", "XMpd2", "XMup5", "Dp2"],
    "trim_unit":    ["Dt1", "XMin1", "XMtr1", "XMin2", "XMtr2", "XMin3", "XMtt1", "XMin4", "XMtr3", "XMtr4",
                     "XMtt0", "XMtr5", "XMin5", "XMtt2", "XMin6", "XMtr6", "XMin7", "XMtr7", "XMin8", "Dt2"],
    "trim_cascode": ["XMinc", "XMtrc", "XMtc0", "XMtc1"],
}

# source rows beside the axis, from the axis outward, UP side first; the
# trim mirror lies on the DN side alone, beyond the NMOS source
SOURCE_LEVELS = [("p_cascode", "n_cascode"), ("p_source", "n_source"), (None, "trim_unit"), (None, "trim_cascode")]

# Trim units stand closer than other rows, so that the row of twenty is no
# wider than the logic.
SOURCE_GAPS = {"trim_unit": 0.15}

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}

# terminals in netlist order; passives lie in the substrate row of a pair
TERMINALS = {"nmos": "dgsb", "pmos": "dgsb", "rppd": "pmb", "cmim": "pm"}
PASSIVES  = ("rppd", "cmim")
SIZES     = ("w", "l", "ng", "b")

# -----------------------------------------------------------------------------
# Mirror: sections drawn as images of each other about the axis
# -----------------------------------------------------------------------------

# From the axis outward, UP side first. A section belongs to the pair whose
# text starts its title. Every other device lies beyond the NMOS source.
#
# A centre section serves both sides and lies next to the axis in the UP
# half, with the DN half left empty beside it, so both halves start their
# mirrored sections at one distance and its nets to both sides stay short.
CENTRE = ("Overlap stretch",)

MIRRORED = [
    ("Reference flip-flop", "Divided-clock flip-flop"),
    ("UP steering",         "DN steering"),
    ("UP cascode gate",     "DN cascode gate"),
]

# name parts that swap between the sides
SWAP = {"up": "dn", "dn": "up", "ref": "div", "div": "ref"}

# -----------------------------------------------------------------------------
# Rule values (um)
# -----------------------------------------------------------------------------

CONT_SIZE     = 0.16
VIA_SIZE      = 0.19
VIA_PAD       = 0.29
PAD_HEIGHT    = 0.36
STUB          = 0.20
STUB_JOIN     = 0.25
STUB_CLEAR    = 0.45
STACK_CLEAR   = 0.65
TRACK         = 0.30
ROW_PITCH     = 0.60
LANE          = 0.20
LANE_LENGTH   = 0.45
LANE_PITCH    = 0.90
LANE_LOW      = 1.05
LANE_HIGH     = 0.90
LANE_GAP      = 0.60
SPINE_PITCH   = 1.20
SPINE_GAP     = 1.00
BAR_OVERHANG  = 0.10
GATE_BAR      = 0.20
GATE_TOP      = 0.60
GATE_VIA      = 0.40
STACK_PAD     = (0.28, 0.52)
TIE_HEIGHT    = 0.50
TIE_GAP       = 1.20
ROW_GAP       = 0.80
PAIR_GAP      = 0.50
ROW_WIDTH     = 60.0
CHANNEL_MIN   = 2.40
WELL_MARGIN   = 0.40
HALF_GAP      = 0.30
STACK_TOP     = 1.64
MIM_TOP_SPACE = 0.60
MIM_PLATE     = 0.60


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def read_subcircuits(paths):
    """Subcircuits by name: ports and element lines, each with its section.

    A section is named by the comment line under a ruled line.
    """
    subcircuits = {}
    for path in paths:
        entries = []
        for raw in path.read_text().splitlines():
            line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
            if re.match(r"\*\s*[-=]{20}", line):
                entries.append(["rule", ""])
            elif line.startswith("*"):
                entries.append(["comment", line.lstrip("*").strip()])
            elif line.startswith("+") and entries and entries[-1][0] == "element":
                entries[-1][1] += " " + line[1:]
            elif line:
                entries.append(["element", line])

        current, section, state = None, path.stem, None
        for kind, line in entries:
            if kind == "rule":
                state = None if state == "titled" else "open"
            elif kind == "comment":
                if state == "open" and line:
                    section, state = line, "titled"
                continue
            else:
                state = None
                words = line.split()
                keyword = words[0].lower()
                if keyword == ".subckt":
                    current = subcircuits.setdefault(words[1], {"ports": words[2:], "elements": []})
                elif keyword == ".ends":
                    current = None
                elif current is not None:
                    current["elements"].append((section, words))
    return subcircuits


def mirror_name(net):
    return re.sub(r"[^/_]+", lambda part: SWAP.get(part.group(0).lower(), part.group(0)), net)


def side_of(nets, default):
    """The side whose name parts the nets carry most often."""
    parts = [part.lower() for net in nets for part in re.split(r"[/_]", net)]
    up = sum(part in ("up", "ref") for part in parts)
    dn = sum(part in ("dn", "div") for part in parts)
    return "up" if up > dn else "dn" if dn > up else default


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
            kind = MODELS[model]
            if len(connected) != len(TERMINALS[kind]):
                raise SystemExit(f"{path}{words[0]}: {len(connected)} nets for a {model}")
            params["section"] = section
            devices.append((f"{path}{words[0]}", kind, dict(zip(TERMINALS[kind], connected)), params))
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
    text = kind + "".join(f"_{name}{value}" for name, value in params)
    return re.sub(r"[^A-Za-z0-9_]", "p", text)


def device_cells(keys):
    """Kit cells by key, passives wired up to Metal4 (see passive_cell)."""
    folder = BUILD / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    if any(kind == "cmim" for kind, _ in keys):
        keys = keys + [STACK]
    jobs = [(cell_name(kind, params), kind, dict(params), str(folder / f"{cell_name(kind, params)}.gds"))
            for kind, params in keys]
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")

    # The kit's PCell library writes and deletes fixed file names in the temp
    # folder as it loads, so two builds at once break each other without a
    # temp folder of their own.
    with tempfile.TemporaryDirectory() as private:
        subprocess.run([python, "-c", PCELL, json.dumps(jobs)], check=True,
                       env={**os.environ, "TMPDIR": private})
    cells = {}
    for key, (name, _, _, path) in zip(keys, jobs):
        cells[key] = next(cell for cell in gdstk.read_gds(path).cells if cell.name == name)
    pins = {}
    for key in keys:
        if key[0] in PASSIVES:
            cells[key], pins[key] = passive_cell(key, cells[key], cells.get(STACK))
    return cells, pins


# via stack from Metal4 to TopMetal1 for a MIM top plate
STACK = ("via_stack", (("b_layer", "Metal4"), ("t_layer", "TopMetal1"), ("vn_columns", 1), ("vn_rows", 1)))


def passive_cell(key, kit_cell, stack):
    """A passive with its terminals on Metal1 or Metal4, and those terminals.

    The rppd is turned to lie along the row, so that both heads face the
    channel. The MIM top plate leaves on TopMetal1 to a via stack beyond the
    bottom plate, at the 0.6 um that MIM.e asks of TopMetal1, and the bottom
    plate drops to Metal4 in its own margin. The kit's top plate of a small
    MIM is narrower than TM1.a, so the strip widens it to 1.64 um.
    """
    cell = gdstk.Cell(kit_cell.name + "_wired")
    if key[0] == "rppd":
        cell.add(gdstk.Reference(kit_cell, rotation=math.pi / 2))
        flat = cell.copy(cell.name + "_flat").flatten()
        heads = sorted(layer_boxes(flat, METAL1))
        pins = [("p", heads[0]), ("m", heads[-1])]
        return cell, [(name, (x1 + x2) / 2, (y1 + y2) / 2, METAL1) for name, (x1, y1, x2, y2) in pins]

    cell.add(gdstk.Reference(kit_cell))
    mx1, my1, mx2, my2 = layer_boxes(kit_cell, MIM)[0]
    half = STACK_TOP / 2
    sx, sy = mx2 + MIM_TOP_SPACE + half + 0.08, (my1 + my2) / 2
    cell.add(gdstk.Reference(stack, (sx, sy)))
    plate = layer_boxes(kit_cell, TOPMETAL1)[0]
    rect(cell, TOPMETAL1, plate[0], min(plate[1], sy - half), sx, max(plate[3], sy + half))
    bx, by = mx1 - MIM_PLATE / 2, my2 + MIM_PLATE / 2
    rect(cell, VIA4, bx - VIA_SIZE / 2, by - VIA_SIZE / 2, bx + VIA_SIZE / 2, by + VIA_SIZE / 2)
    rect(cell, METAL4, bx - 0.145, by - 0.145, bx + 0.145, by + 0.145)
    return cell, [("p", sx, sy, METAL4), ("m", bx, by, METAL4)]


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

def draw_row(cells, pins, row, name, supply=None, gap=ROW_GAP):
    """Place devices from the left with the tops of their active areas on y = 0.

    Returns the cell, its terminals, its right end and its depth below y = 0.
    A terminal is (net, x, y, layer), the foot of the stub that leaves the
    row for the net's track. Since every terminal lies at the top, equal devices get
    equal stubs in rows of any depth. Each gate gets a poly bar above its
    fingers up to GATE_TOP, and its bus leaves the device on the right so that
    its stub clears the strips. Source strips on the supply get no terminal
    and are returned as (x1, x2, bottom), to drop to the row's tie in Metal1.
    """
    cell_row = gdstk.Cell(name)
    x, depth = 0.0, 0.0
    terminals, drops = [], []
    for _, key, nets, *start in row:
        x = max([x, *start])
        cell = cells[key]
        if key in pins:
            (x1, y1), (x2, y2) = cell.bounding_box()
            shift, lift = x - x1, -y2
            cell_row.add(gdstk.Reference(cell, (shift, lift)))
            for terminal, px, py, layer in pins[key]:
                if layer == METAL1:
                    via1(cell_row, shift + px, lift + py)
                terminals.append((nets[terminal], shift + px, lift + py, layer))
            depth = max(depth, y2 - y1)
            x += x2 - x1 + gap
            continue
        activ = max(layer_boxes(cell, ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        shift, lift = x - activ[0], -activ[3]
        cell_row.add(gdstk.Reference(cell, (shift, lift)))
        gates = layer_boxes(cell, GATPOLY)
        strips = sorted({(box[0], box[2]): box for box in layer_boxes(cell, METAL1)}.values())

        # sources and drains alternate from the left
        for index, (sx1, sy1, sx2, sy2) in enumerate(strips):
            net = nets["s"] if index % 2 == 0 else nets["d"]
            if net == supply:
                drops.append((shift + sx1, shift + sx2, sy1 + lift))
                continue
            xc = shift + (sx1 + sx2) / 2
            yc = max(sy1 + PAD_HEIGHT / 2, sy2 - 0.2) + lift
            via1(cell_row, xc, yc)
            terminals.append((net, xc, yc, METAL1))

        # poly bar and gate bus
        rect(cell_row, GATPOLY, shift + gates[0][0] - BAR_OVERHANG, gates[0][3] + lift,
             shift + gates[-1][2] + BAR_OVERHANG, GATE_TOP)
        for gx1, _, gx2, _ in gates:
            middle = shift + (gx1 + gx2) / 2
            rect(cell_row, CONT, middle - CONT_SIZE / 2, GATE_BAR + 0.12, middle + CONT_SIZE / 2, GATE_BAR + 0.28)
        xv = x + (activ[2] - activ[0]) + GATE_VIA
        rect(cell_row, METAL1, shift + gates[0][0] - BAR_OVERHANG, GATE_BAR + 0.06, xv + 0.15, GATE_BAR + 0.34)
        via1(cell_row, xv, GATE_BAR + 0.20)
        terminals.append((nets["g"], xv, GATE_BAR + 0.20, METAL1))

        depth = max(depth, activ[3] - activ[1])
        x = xv + 0.15 + gap
    return cell_row, terminals, x - gap, depth, drops


def advance(cells, pins, key):
    """Room a device takes in a pair row, as draw_row steps over it."""
    if key in pins:
        (x1, _), (x2, _) = cells[key].bounding_box()
        return x2 - x1 + PAIR_GAP
    activ = max(layer_boxes(cells[key], ACTIV), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    return activ[2] - activ[0] + GATE_VIA + 0.15 + PAIR_GAP


def key_of(params):
    return tuple(sorted((name, params[name]) for name in SIZES if name in params))


# -----------------------------------------------------------------------------
# Logic order: columns along the signal path
# -----------------------------------------------------------------------------

# nets whose wire length costs no speed
QUIET = {"vdd", "vss", "vcn", "vcp", "ibp", "out", "dum", "gate_n", "gate_p"}

RESTARTS   = 6
SMALL_GATE = 1.0


def quiet(net):
    return net.split("/")[-1] in QUIET or net.endswith("_drain")


def form_columns(devices):
    """Columns of a logic section, each an NMOS list under a PMOS list.

    An inverter shares one column, then an NMOS and a PMOS on one gate, then
    on one drain. Passives lie in the NMOS row.
    """
    lower = [device for device in devices if device[1] != "pmos"]
    upper = [device for device in devices if device[1] == "pmos"]
    used, columns = set(), []
    for shared in ("dg", "g", "d"):
        for device in lower:
            if device[0] in used or device[1] != "nmos":
                continue
            partner = next((other for other in upper if other[0] not in used
                            and all(other[2][terminal] == device[2][terminal] for terminal in shared)), None)
            if partner:
                used.update((device[0], partner[0]))
                columns.append(([device], [partner]))
    columns += [([device], []) for device in lower if device[0] not in used]
    columns += [([], [device]) for device in upper if device[0] not in used]
    return columns


def order_columns(columns, span, external):
    """Column order with the least weighted net span, by swaps and moves of up to three.

    Nets that leave the section are pulled to the left edge, where the spines
    run.
    """
    widths = [span(column) for column in columns]
    nets = [sorted({net for device in column[0] + column[1] for terminal, net in device[2].items()
                    if terminal != "b" and not quiet(net)}) for column in columns]

    # Nets into minimum gates weigh double, since their few fF set the delay
    # of the steering chain.
    weight = {device[2]["g"]: 2.0 for column in columns for device in column[0] + column[1]
              if device[1] in ("nmos", "pmos") and float(device[3]["w"].rstrip("u")) <= SMALL_GATE}

    def wire(order):
        low, high, x = {}, {}, 0.0
        for index in order:
            middle = x + widths[index] / 2
            for net in nets[index]:
                low[net] = min(low.get(net, middle), middle)
                high[net] = max(high.get(net, middle), middle)
            x += widths[index]
        return sum((high[net] - (0.0 if net in external else low[net])) * weight.get(net, 1.0) for net in low)

    def trials(order):
        for index in range(len(order)):
            for target in range(len(order)):
                if target > index:
                    swapped = list(order)
                    swapped[index], swapped[target] = swapped[target], swapped[index]
                    yield swapped
                for length in (1, 2, 3):
                    if target != index and index + length <= len(order):
                        rest = order[:index] + order[index + length:]
                        if target <= len(rest):
                            yield rest[:target] + order[index:index + length] + rest[target:]

    def descend(order):
        best = wire(order)
        improved = True
        while improved:
            improved = False
            for trial in trials(order):
                cost = wire(trial)
                if cost < best - 1e-9:
                    order, best, improved = trial, cost, True
        return best, order

    # file order, then a few seeded shuffles against local minima
    shuffle = random.Random(1)
    starts = [list(range(len(columns)))]
    for _ in range(RESTARTS):
        starts.append(shuffle.sample(starts[0], len(columns)))
    # Costs are rounded so that float noise never picks between equal orders.
    best = min((descend(start) for start in starts), key=lambda result: round(result[0], 6))[1]
    return [columns[index] for index in best]


def image_columns(columns, devices):
    """The columns of the other side's devices that image the given ones.

    None unless every device has exactly one image.
    """
    def signature(device, mirror):
        nets = tuple(mirror_name(device[2][terminal]) if mirror else device[2][terminal]
                     for terminal in sorted(device[2]))
        return device[1], key_of(device[3]), nets

    images = {}
    for device in devices:
        images.setdefault(signature(device, False), []).append(device)
    if sum(len(column[0] + column[1]) for column in columns) != len(devices):
        return None
    result = []
    for lower, upper in columns:
        mapped = ([], [])
        for row, group in enumerate((lower, upper)):
            for device in group:
                found = images.get(signature(device, True))
                if not found:
                    return None
                mapped[row].append(found.pop(0))
        result.append(mapped)
    return result


# -----------------------------------------------------------------------------
# Levels: slots of the two halves, from the axis outward
# -----------------------------------------------------------------------------

def build_levels(devices, cells, pins):
    """Pairs of slots (UP, DN) at equal distance from the axis, and the number of centre levels.

    A slot is (kind, rows, bulk), and a source slot adds its gap between
    devices. Kind "pair" holds an NMOS row under its
    channel and a flipped PMOS row over it, so that most of its nets need one
    track; kind "row" holds one row on its bulk. A row is a list of (name,
    cell key, nets), with the device's x where it is set. A slot missing on
    one side is None. PMOS on a bulk other than vdd gets a row and a well of
    its own. Logic devices stand in columns, NMOS under PMOS, ordered for
    short nets; the DN side takes the image of the UP order.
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
                row.append((path, (kind, key_of(params)), nets))
        return row

    def width(device):
        (x1, _), (x2, _) = cells[(device[1], key_of(device[3]))].bounding_box()
        return x2 - x1 + GATE_VIA + 0.15 + ROW_GAP

    def entry(device):
        return (device[0], (device[1], key_of(device[3])), device[2])

    def slots(chosen, cut_sections):
        """Pairs cut in file order where a row is full, then well rows."""
        paired = [device for device in chosen if device[1] != "pmos" or device[2]["b"] == "vdd"]
        result, pair, widths = [], ([], []), {"nmos": 0.0, "pmos": 0.0}
        for index, device in enumerate(paired):
            new_section = cut_sections and index and device[3]["section"] != paired[index - 1][3]["section"]
            if widths["pmos" if device[1] == "pmos" else "nmos"] + width(device) > ROW_WIDTH or (new_section and any(pair)):
                result.append(("pair", list(pair), None))
                pair, widths = ([], []), {"nmos": 0.0, "pmos": 0.0}
            row = device[1] == "pmos"
            pair[row].append(entry(device))
            widths["pmos" if row else "nmos"] += width(device)
        if any(pair):
            result.append(("pair", list(pair), None))
        wells = [device for device in chosen if device not in paired]
        for bulk in sorted({device[2]["b"] for device in wells}):
            result.append(("row", [[entry(device) for device in wells if device[2]["b"] == bulk]], bulk))
        return result

    def column_width(column):
        return max(sum(advance(cells, pins, entry(device)[1]) for device in group) for group in column)

    def logic_slots(columns, wells):
        """Pairs of aligned columns cut where a row is full, then well rows.

        An NMOS-only column and a PMOS-only column next to it share one place.
        """
        merged = []
        for column in columns:
            if merged and not (merged[-1][0] and column[0]) and not (merged[-1][1] and column[1]):
                merged[-1] = (merged[-1][0] + column[0], merged[-1][1] + column[1])
            else:
                merged.append(column)
        result, pair, start = [], ([], []), 0.0
        for column in merged:
            width = column_width(column)
            if any(pair) and start + width > ROW_WIDTH:
                result.append(("pair", list(pair), None))
                pair, start = ([], []), 0.0
            for row, group in enumerate(column):
                x = start
                for device in group:
                    pair[row].append(entry(device) + (x,))
                    x += advance(cells, pins, entry(device)[1])
            start += width
        if any(pair):
            result.append(("pair", list(pair), None))
        for bulk in sorted({device[2]["b"] for device in wells}):
            result.append(("row", [[entry(device) for device in wells if device[2]["b"] == bulk]], bulk))
        return result

    def nets_of(chosen):
        return {net for device in chosen for terminal, net in device[2].items() if terminal != "b"}

    def gather(titles):
        sides = {"up": [], "dn": []}
        for device in devices:
            section = device[3]["section"].lower()
            if device[0] in placed or not section.startswith(tuple(title.lower() for title in titles)):
                continue
            default = "up" if section.startswith(titles[0].lower()) else "dn"
            sides[side_of(device[2].values(), default)].append(device)
            placed.add(device[0])
        if not sides["up"] or not sides["dn"]:
            raise SystemExit(f"no devices on one side of sections {titles}")
        return sides

    def arrange(sides):
        """Slots of both sides, the DN columns imaging the UP ones where they can."""
        slots, image = {}, None
        for side, chosen in sides.items():
            names = {device[0] for device in chosen}
            external = set(PORTS) | nets_of([device for device in devices if device[0] not in names])
            wells = [device for device in chosen if device[1] == "pmos" and device[2]["b"] != "vdd"]
            paired = [device for device in chosen if device not in wells]
            order = image_columns(image, paired) if image else None
            if order is None:
                order = order_columns(form_columns(paired), column_width, external)
            image = order
            slots[side] = logic_slots(order, wells)
        return match(slots["up"], slots["dn"])

    def match(up, dn):
        levels = []
        for kind in ("pair", "row"):
            sides = [[slot for slot in side if slot[0] == kind] for side in (up, dn)]
            for index in range(max(map(len, sides))):
                levels.append(tuple(side[index] if index < len(side) else None for side in sides))
        return levels

    for path, kind, nets, _ in devices:
        if kind in ("nmos", "rppd") and nets["b"] != "vss":
            raise SystemExit(f"{path}: {kind} bulk {nets['b']}, the substrate is vss")

    def source_slot(name):
        if name is None:
            return None
        row = source_row(SOURCE_ROWS[name])
        bulk = next(nets["b"] for device, _, nets in row if not device.startswith("D"))
        return ("row", [row], bulk, SOURCE_GAPS.get(name, ROW_GAP))

    source = [(source_slot(up), source_slot(dn)) for up, dn in SOURCE_LEVELS]

    centre = [device for device in devices if device[3]["section"].lower().startswith(
        tuple(title.lower() for title in CENTRE))]
    placed.update(device[0] for device in centre)
    levels = []
    if centre:
        names = {device[0] for device in centre}
        external = set(PORTS) | nets_of([device for device in devices if device[0] not in names])
        wells = [device for device in centre if device[1] == "pmos" and device[2]["b"] != "vdd"]
        order = order_columns(form_columns([device for device in centre if device not in wells]),
                              column_width, external)
        levels += [(slot, None) for slot in logic_slots(order, wells)]
    centre_levels = len(levels)

    for titles in MIRRORED:
        levels += arrange(gather(titles))
    levels += source

    rest = [device for device in devices if device[0] not in placed]
    levels += [(None, slot) for slot in slots(rest, True)]
    return levels, centre_levels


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


def stub(cell, layer, via, x, y, track_y, with_via=True):
    low, high = min(y, track_y), max(y, track_y)
    rect(cell, layer, x - STUB / 2, low - 0.145, x + STUB / 2, high + 0.145)
    if with_via:
        half = VIA_SIZE / 2
        rect(cell, via, x - half, track_y - half, x + half, track_y + half)


def stubs(cell, feet, track_y):
    """Stubs of one net to its track.

    Stubs on one layer closer than a stub's width plus the metal space are
    joined along the track with one via, so no notch or via pair is left
    between them.
    """
    groups = []
    for foot in sorted(feet, key=lambda foot: (foot[3][0], foot[1])):
        group = groups[-1] if groups else None
        if group and group[-1][3] == foot[3] and foot[1] - group[-1][1] < STUB + STUB_JOIN:
            group.append(foot)
        else:
            groups.append([foot])
    for group in groups:
        for number, (_, tx, ty, layer, via) in enumerate(group):
            stub(cell, layer, via, tx, ty, track_y, with_via=number == 0)
        if len(group) > 1:
            layer = group[0][3]
            rect(cell, layer, group[0][1] - STUB / 2, track_y - 0.145, group[-1][1] + STUB / 2, track_y + 0.145)


# -----------------------------------------------------------------------------
# Halves
# -----------------------------------------------------------------------------

def pack_tracks(drawn, keys, spined):
    """Track of every net key in a channel, counted from its bottom.

    Nets share a track where their extents lie apart on each half; a spined
    net reaches the left edge. Tracks of nets with feet mostly in the flipped
    row lie on top, so that stubs stay short.
    """
    extent, sides, upper = {}, {}, {}
    for side, rows in zip(("up", "dn"), drawn):
        for number, row in enumerate(rows):
            for net, x, *_ in row[1] if row else []:
                key = keys[side][net]
                low, high = extent.get(key, (x, x))
                extent[key] = (-math.inf if net in spined else min(low, x), max(high, x))
                sides.setdefault(key, set()).add(side)
                upper.setdefault(key, []).append(float(number == 1))
    extent = {key: (low, max(high, low + LANE_LENGTH)) for key, (low, high) in extent.items()}

    groups = []
    for key in sorted(extent, key=lambda key: (extent[key], key)):
        low, high = extent[key]
        for group in groups:
            if all(not sides[key] & sides[other] or low > extent[other][1] + LANE_GAP
                   or extent[other][0] > high + LANE_GAP for other in group):
                group.append(key)
                break
        else:
            groups.append([key])
    groups.sort(key=lambda group: sum(sum(upper[key]) for key in group) / sum(len(upper[key]) for key in group))
    return {key: number for number, group in enumerate(groups) for key in group}


def place_level(library, halves, cells, pins, index, level, start, tracks, ties, spined):
    """Draw one level into both halves from their starts; return the next starts.

    Both slots get the depths and track order of the larger, so that the
    channels, stubs and tracks of mirrored nets lie at the same distance from
    the axis. A DN net takes the track of its UP image where the UP slot has
    that net. A half missing its slot keeps its start.
    """
    kind = next(slot[0] for slot in level if slot is not None)
    drawn = []
    for side, slot in zip(("up", "dn"), level):
        rows = slot[1] if slot else ([], []) if kind == "pair" else [[]]
        supplies = ("vss", "vdd") if kind == "pair" else (None,)
        gap = slot[3] if slot and len(slot) > 3 else PAIR_GAP if kind == "pair" else ROW_GAP
        drawn.append([draw_row(cells, pins, row, f"{side}{index}_{number}", supplies[number], gap) if row else None
                      for number, row in enumerate(rows)])
        for row in drawn[-1]:
            if row:
                library.add(row[0])
    depths = [max((side[number][3] for side in drawn if side[number]), default=0.0)
              for number in range(len(drawn[0]))]

    up_nets = [net for row in drawn[0] if row for net, *_ in row[1]]
    keys = {side: {} for side in ("up", "dn")}
    for net in up_nets:
        keys["up"][net] = net
    for row in drawn[1]:
        for net, *_ in row[1] if row else []:
            keys["dn"][net] = mirror_name(net) if mirror_name(net) in keys["up"] else net

    # source rows keep one track a net, in the order of their terminals
    if kind == "pair":
        lane, pitch, width = pack_tracks(drawn, keys, spined), LANE_PITCH, LANE
    else:
        order = dict.fromkeys(list(keys["up"].values()) + list(keys["dn"].values()))
        lane, pitch, width = {key: number for number, key in enumerate(order)}, ROW_PITCH, TRACK
    lanes = max(lane.values(), default=-1) + 1

    following = dict(start)
    for side, slot, rows in zip(("up", "dn"), level, drawn):
        if slot is None:
            continue
        y = start[side]
        if kind == "pair":
            origin = y + TIE_HEIGHT + TIE_GAP + depths[0]
            channel = origin + LANE_LOW
            channel_top = channel + (lanes - 1) * LANE_PITCH
            flipped = channel_top + LANE_HIGH
            tie_top = flipped + depths[1] + TIE_GAP
            frames = [(origin, False, METAL4, VIA3), (flipped, True, METAL2, VIA2)]
            end = tie_top + TIE_HEIGHT + 1.0 + 0.6
        else:
            lone = any(slot and slot[2] != "vss" for slot in level)
            tie_y = y + (1.0 if lone else 0.0)
            origin = tie_y + TIE_HEIGHT + TIE_GAP + depths[0]
            channel = origin + GATE_TOP + 0.6
            end = channel + max(lanes * pitch, CHANNEL_MIN) + 0.6
            frames = [(origin, False, METAL2, VIA2)]
        following[side] = end
        cell = halves[side]
        feet = []
        for (row_y, flip, layer, via), row in zip(frames, rows):
            if row is None:
                continue
            cell_row, terminals, right, _, drops = row
            cell.add(gdstk.Reference(cell_row, (0, row_y), x_reflection=flip))
            for x1, x2, bottom in drops:
                if flip:
                    rect(cell, METAL1, x1, row_y - bottom - 0.1, x2, tie_top + TIE_HEIGHT / 2)
                else:
                    rect(cell, METAL1, x1, y + TIE_HEIGHT / 2, x2, row_y + bottom + 0.1)
            for net, tx, ty, metal in terminals:
                foot_y = row_y - ty if flip else row_y + ty
                feet.append((net, tx, foot_y, layer, via, metal))

            # ties and wells
            if kind == "pair" and not flip:
                ties.append((side, "ptap", "vss", y, right))
            elif kind == "pair":
                ties.append((side, "ntap", "vdd", tie_top, right))
                rect(cell, NWELL, -0.5 - WELL_MARGIN, row_y - GATE_TOP, right + 0.5 + WELL_MARGIN,
                     tie_top + TIE_HEIGHT + WELL_MARGIN)
            elif slot[2] == "vss":
                ties.append((side, "ptap", "vss", tie_y, right))
            else:
                ties.append((side, "ntap", slot[2], tie_y, right))
                rect(cell, NWELL, -0.5 - WELL_MARGIN, tie_y - WELL_MARGIN, right + 0.5 + WELL_MARGIN,
                     row_y + GATE_TOP)

        # An NMOS stub stays on Metal2 unless it leaves a Metal4 pin, or a
        # flipped-row stub of another net or a via stack lies beside it.
        def track_of(net):
            return channel + lane[keys[side][net]] * pitch

        lifted = {number for number, foot in enumerate(feet) if foot[3] == METAL4 and (foot[5] == METAL4
                  or any(other[3] == METAL2 and other[0] != foot[0] and abs(other[1] - foot[1]) < STUB_CLEAR
                         and track_of(foot[0]) >= track_of(other[0]) for other in feet))}
        while True:
            more = {number for number, foot in enumerate(feet) if foot[3] == METAL4 and number not in lifted
                    and any(feet[other][0] != foot[0] and abs(feet[other][1] - foot[1]) < STACK_CLEAR
                            for other in lifted)}
            if not more:
                break
            lifted |= more
        for number, (net, tx, ty, layer, via, metal) in enumerate(feet):
            if number in lifted:
                stack_up(cell, tx, ty)
            elif layer == METAL4:
                feet[number] = (net, tx, ty, METAL2, VIA2, metal)

        for net in dict.fromkeys(foot[0] for foot in feet):
            track_y = track_of(net)
            xs = [foot[1] for foot in feet if foot[0] == net]
            tracks.append({"side": side, "net": net, "x1": min(xs), "x2": max(xs), "y": track_y,
                           "width": width, "group": (index, keys[side][net])})
            stubs(cell, [(name, tx, ty, layer, via) for name, tx, ty, layer, via, _ in feet if name == net],
                  track_y)
    return following


def spined_nets(levels, pins):
    """Nets with terminals in more than one slot, or on a tie."""
    points = {}
    for level in levels:
        kind = next(slot[0] for slot in level if slot is not None)
        for side, slot in zip(("up", "dn"), level):
            if slot is None:
                continue
            nets = set()
            for row in slot[1]:
                for _, key, terminals, *_ in row:
                    names = [pin[0] for pin in pins[key]] if key in pins else "dgs"
                    nets.update(terminals[name] for name in names)
            bulks = [bulk for bulk, row in zip(("vss", "vdd"), slot[1]) if row] if kind == "pair" else [slot[2]]
            for net in list(nets) + bulks * 2:
                points.setdefault(net, []).append(side)
    return {net for net, sides in points.items() if len(sides) > 1}


def spine_columns(tracks, ties):
    """Spine x of every net with more than one track or a tie.

    A net whose tracks lie in one half shares its column with its image in
    the other half, so both see the same neighbours. Nets share a column
    where their spans lie apart. Switching nets take the columns next to the
    rows first, so that their tracks stay short.
    """
    points, spans = {}, {}
    for track in tracks:
        points.setdefault(track["net"], []).append(track["side"])
        spans.setdefault(track["net"], []).append((1.0 if track["side"] == "up" else -1.0) * track["y"])
    for side, _, bulk, tie_y, _ in ties:
        points.setdefault(bulk, []).extend([side, side])
        spans.setdefault(bulk, []).append((1.0 if side == "up" else -1.0) * (tie_y + TIE_HEIGHT / 2))
    spined = {net for net, sides in points.items() if len(sides) > 1}
    local = {net: sides[0] for net, sides in points.items() if net in spined and len(set(sides)) == 1}

    units = []
    for net in sorted(local, key=lambda net: (local[net] != "up", net)):
        image = mirror_name(net)
        if local[net] == "up" and local.get(image) == "dn":
            units.append([net, image])
        elif not (local[net] == "dn" and local.get(image) == "up"):
            units.append([net])
    units += [[net] for net in sorted(spined - set(local))]

    def free(column, extents):
        return all(low > other[1] + SPINE_GAP or other[0] > high + SPINE_GAP
                   for low, high in extents for other in column[1])

    # Image nets that both cross the axis take two columns with nothing
    # beside them over their span, so both see one neighbour.
    columns = []
    crossing = [unit[0] for unit in units if len(unit) == 1 and mirror_name(unit[0]) != unit[0]
                and [mirror_name(unit[0])] in units and not quiet(unit[0])]
    for net in sorted(crossing):
        image = mirror_name(net)
        if not net < image:
            continue
        extents = [(min(min(spans[name]) for name in (net, image)), max(max(spans[name]) for name in (net, image)))]
        index = 1
        while True:
            while len(columns) < index + 3:
                columns.append(([], []))
            if all(free(columns[index + offset], extents) for offset in (-1, 0, 1, 2)):
                break
            index += 1
        for offset, names in ((-1, []), (0, [net]), (1, [image]), (2, [])):
            columns[index + offset][0].extend(names)
            columns[index + offset][1].extend(extents)
        units = [unit for unit in units if unit not in ([net], [image])]

    for unit in sorted(units, key=lambda unit: (any(quiet(net) for net in unit), min(min(spans[net]) for net in unit))):
        extents = [(min(spans[net]), max(spans[net])) for net in unit]
        for column in columns:
            if free(column, extents):
                column[0].extend(unit)
                column[1].extend(extents)
                break
        else:
            columns.append((list(unit), extents))
    return {net: -2.0 - index * SPINE_PITCH for index, column in enumerate(columns) for net in column[0]}


# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------

def build(path, sources=CELLS):
    subcircuits = read_subcircuits(sources)
    devices = flatten(subcircuits, "core", subcircuits["core"]["ports"])
    keys = sorted({(kind, key_of(params)) for _, kind, _, params in devices})
    cells, pins = device_cells(keys)

    library = gdstk.Library("drumcp", unit=1e-6, precision=1e-9)
    kit = {id(cell): cell for top_cell in cells.values() for cell in [top_cell, *top_cell.dependencies(True)]}
    for cell in kit.values():
        library.add(cell)
    top = library.new_cell("core")
    halves = {side: library.new_cell(f"core_{side}") for side in ("up", "dn")}

    # levels outward from the axis; the DN half is drawn upward and reflected
    levels, centre_levels = build_levels(devices, cells, pins)
    spined = spined_nets(levels, pins)
    sections = {path: params["section"] for path, _, _, params in devices}
    tracks, ties, groups = [], [], []
    start = {"up": HALF_GAP, "dn": HALF_GAP}
    for index, level in enumerate(levels):
        following = place_level(library, halves, cells, pins, index, level, start, tracks, ties, spined)
        for side, slot in zip(("up", "dn"), level):
            if slot is not None:
                named = [sections[entry[0]] for row in slot[1] for entry in row if entry[0] in sections]
                groups.append((side, start[side], following[side], Counter(named).most_common(1)[0][0]))
        start = following
        if index < centre_levels:
            start = dict.fromkeys(start, max(start.values()))
    top.add(gdstk.Reference(halves["up"]))
    top.add(gdstk.Reference(halves["dn"], x_reflection=True))

    # spines on the left join a net's tracks and ties
    spine_x = spine_columns(tracks, ties)

    # Mirrored tracks take the extent of the longer, out to a spine on either
    # side, so that an image net without a spine still sees the same wire.
    extent = {}
    for track in tracks:
        start = spine_x.get(track["net"], track["x1"])
        low, high = extent.get(track["group"], (start, track["x2"]))
        extent[track["group"]] = (min(low, start), max(high, track["x2"]))
    for track in tracks:
        track["x1"], track["x2"] = extent[track["group"]]
    sign = {"up": 1.0, "dn": -1.0}
    spans = {}
    for side, kind, bulk, tie_y, right in ties:
        cell = halves[side]
        tie(cell, kind, -0.5, right + 0.5, tie_y)
        rect(cell, METAL1, spine_x[bulk] - VIA_PAD / 2, tie_y + 0.07, -0.45, tie_y + TIE_HEIGHT - 0.07)
        via1(cell, spine_x[bulk], tie_y + TIE_HEIGHT / 2)
        spans.setdefault(bulk, []).append(sign[side] * (tie_y + TIE_HEIGHT / 2))

    for track in tracks:
        net, cell = track["net"], halves[track["side"]]
        x1, x2 = track["x1"], track["x2"]
        if net in spine_x:
            via2(cell, spine_x[net], track["y"])
            spans.setdefault(net, []).append(sign[track["side"]] * track["y"])
        if track["width"] < TRACK:
            x2 = max(x2, x1 + LANE_LENGTH)
        x2 = max(x2, x1 + 0.35)
        rect(cell, METAL3, x1 - 0.15, track["y"] - track["width"] / 2, x2 + 0.15, track["y"] + track["width"] / 2)

    for net, ys in spans.items():
        half = (TRACK if quiet(net) else LANE) / 2
        rect(top, METAL2, spine_x[net] - half, min(ys) - 0.2, spine_x[net] + half, max(ys) + 0.2)

    # port labels on each port's first track
    for net in PORTS:
        track = next(track for track in tracks if track["net"] == net)
        x = spine_x[net] + 0.3 if net in spine_x else track["x1"]
        top.add(gdstk.Label(net, (x, sign[track["side"]] * track["y"]), layer=M3_TEXT[0], texttype=M3_TEXT[1]))

    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path, groups


# -----------------------------------------------------------------------------
# Picture
# -----------------------------------------------------------------------------

PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawn in this order, wells first
PICTURE_LAYERS = [NWELL, PSD, ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, MIM,
                  TOPMETAL1]

# Names of the groups by the start of their section's title. Any other
# section is named by its title up to the first comma.
FIGURE_NAMES = {
    "Reference flip-flop":         "PFD reference",
    "Divided-clock flip-flop":     "PFD divided clock",
    "UP steering":                 "UP steering",
    "DN steering":                 "DN steering",
    "UP cascode gate":             "UP cascode gate drivers",
    "DN cascode gate":             "DN cascode gate drivers",
    "PMOS diode and UP source":    "UP source array",
    "NMOS reference":              "DN source array",
    "Input diode and trim mirror": "trim mirror",
}

PICTURE_WIDTH = 14.0
PICTURE_DPI   = 160
PICTURE_FILL  = 0.9
LABEL_ROOM    = 1.2
FOOT_ROOM     = 0.7
FONT_SIZE     = 10
SCALE_BAR     = 20.0
COLOURS       = 64


def figure_name(section):
    for start, name in FIGURE_NAMES.items():
        if section.lower().startswith(start.lower()):
            return name
    return section.split(",")[0]


def kit_colours(layers):
    """Fill colour of each layer in the kit's KLayout layer properties."""
    tree = ElementTree.parse(Path(os.environ["PDK_ROOT"]) / PROPERTIES)
    colours = {}
    for entry in tree.getroot().iter("properties"):
        source = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if source and entry.findtext("valid") != "false":
            colours.setdefault((int(source[1]), int(source[2])), entry.findtext("fill-color"))
    missing = [layer for layer in layers if layer not in colours]
    if missing:
        raise SystemExit(f"no colour for layers {missing} in {PROPERTIES}")
    return {layer: colours[layer] for layer in layers}


def group_spans(groups):
    """Neighbouring levels of one name joined, as (name, low, high) in y of the core."""
    joined = []
    for side, low, high, section in groups:
        name = figure_name(section)
        last = next((span for span in reversed(joined) if span[0] == side), None)
        if last and last[1] == name and math.isclose(last[3], low):
            last[3] = high
        else:
            joined.append([side, name, low, high])
    sign = {"up": 1.0, "dn": -1.0}
    return [(name, min(sign[side] * low, sign[side] * high), max(sign[side] * low, sign[side] * high))
            for side, name, low, high in joined]


def picture(gds, png, groups):
    """The core turned a quarter left, UP half on the left, groups named above."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    from PIL import Image

    library = gdstk.read_gds(str(gds))
    core = next(cell for cell in library.top_level() if cell.name == "core")
    (x1, y1), (x2, y2) = core.bounding_box()
    flat = core.copy("core_flat").flatten()
    colours = kit_colours(PICTURE_LAYERS)

    # picture x is -y of the core, picture y is its x
    left, right, bottom, top = -y2, -y1, x1, x2
    scale = PICTURE_WIDTH * PICTURE_FILL / (right - left)
    height = (top - bottom) * scale + LABEL_ROOM + FOOT_ROOM
    figure = plt.figure(figsize=(PICTURE_WIDTH, height), dpi=PICTURE_DPI)
    axes = figure.add_axes([0.03, FOOT_ROOM / height, PICTURE_FILL, (top - bottom) * scale / height])
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, top)
    axes.set_facecolor("black")
    axes.set_xticks([])
    axes.set_yticks([])

    # layers
    shapes = {}
    for polygon in flat.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points[:, ::-1] * (-1.0, 1.0))
    for layer in PICTURE_LAYERS:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colours[layer], edgecolors="none",
                                               alpha=0.35 if layer in (NWELL, PSD) else 0.6, antialiased=False))

    # Group names go above their brackets, wrapped to two lines where wider
    # than the group, and lifted a tier where they would meet a neighbour.
    renderer = figure.canvas.get_renderer()
    ink = {"color": "0.15", "lw": 0.8, "clip_on": False}
    points = 72.0 * scale
    bracket, base, tier_height = top + 1.2, top + 3.6, 2.4 * FONT_SIZE / points
    placed = []
    for name, low, high in sorted(group_spans(groups), key=lambda span: -span[2]):
        start, end = -high + 0.6, -low - 0.6
        middle = (start + end) / 2
        axes.plot([start, start, end, end], [bracket, bracket + 1.2, bracket + 1.2, bracket], **ink)
        text = axes.text(middle, base, name, ha="center", va="bottom", fontsize=FONT_SIZE, clip_on=False)
        extent = text.get_window_extent(renderer)
        if extent.width / PICTURE_DPI * 72 > 0.9 * (end - start) * points and " " in name:
            spaces = [index for index, char in enumerate(name) if char == " "]
            cut = min(spaces, key=lambda index: abs(index - len(name) / 2))
            text.set_text(name[:cut] + "\n" + name[cut + 1:])
            text.set_multialignment("center")
            extent = text.get_window_extent(renderer)
        tier = 0
        while any(other == tier and extent.x0 < right_edge + 6 and left_edge < extent.x1 + 6
                  for other, left_edge, right_edge in placed):
            tier += 1
        if tier:
            text.set_y(base + tier * tier_height)
            axes.plot([middle, middle], [bracket + 1.2, base + tier * tier_height - 0.4], **ink)
        placed.append((tier, extent.x0, extent.x1))

    # spines, axis, scale and size
    axes.plot([right + 1.0, right + 2.0, right + 2.0, right + 1.0], [bottom + 0.3, bottom + 0.3, -1.2, -1.2], **ink)
    axes.text(right + 3.0, (bottom - 1.2) / 2, "Metal2\nspines", va="center", fontsize=FONT_SIZE)
    axes.plot([0.0, 0.0], [bottom - 1.0, bottom - 3.5], **ink)
    axes.text(0.0, bottom - 4.5, "mirror axis", ha="center", va="top", fontsize=FONT_SIZE)
    axes.plot([left, left + SCALE_BAR], [bottom - 4.0, bottom - 4.0], color="black", lw=3, clip_on=False,
              solid_capstyle="butt")
    axes.text(left + SCALE_BAR / 2, bottom - 5.5, f"{SCALE_BAR:g} um", ha="center", va="top", fontsize=FONT_SIZE)
    size = f"{right - left:.1f} um x {top - bottom:.1f} um, {(right - left) * (top - bottom):.0f} um2"
    axes.text(right, bottom - 4.5, f"{size}, drawn by make layout", ha="right", va="top", fontsize=FONT_SIZE)

    # A palette of a few dozen colours keeps the file small.
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=PICTURE_DPI, bbox_inches="tight", pad_inches=0.1)
    plt.close(figure)
    Image.open(png).convert("RGB").quantize(colors=COLOURS).save(png, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="core layout from its netlists")
    parser.add_argument("--png", action="store_true", help="render doc/core.png")
    parser.add_argument("--cells", nargs="+", type=Path, default=CELLS, help="netlists in place of the project's")
    parser.add_argument("--gds", type=Path, default=BUILD / "core.gds")
    args = parser.parse_args()

    gds, groups = build(args.gds, args.cells)
    if args.png:
        picture(gds, ROOT / "doc" / "core.png", groups)
    print(gds)


if __name__ == "__main__":
    main()
