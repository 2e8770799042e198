# =============================================================================
# cdl.py    flat reference netlist of the core for the kit's LVS
# =============================================================================

import argparse
from pathlib import Path

from layout.core import CELLS, MODELS, flatten, read_subcircuits

# The kit's deck reads the taps as wires, so NMOS bulks sit on vss and PMOS
# bulks on their wells' nets, as in the schematic. It drops devices with every
# terminal on one net, so the source array's dummies are left out.
MODEL_NAMES = {kind: model for model, kind in MODELS.items()}


def element(index, kind, nets, params):
    if kind == "rppd":
        return f"R{index} {nets['p']} {nets['m']} {nets['b']} rppd w={params['w']} l={params['l']} b={params.get('b', 0)}"
    if kind == "cmim":
        return f"C{index} {nets['p']} {nets['m']} cap_cmim w={params['w']} l={params['l']}"
    terminals = " ".join(nets[terminal] for terminal in "dgsb")
    return f"M{index} {terminals} {MODEL_NAMES[kind]} W={params['w']} L={params['l']}"


def write(path, sources=CELLS):
    subcircuits = read_subcircuits(sources)
    ports = subcircuits["core"]["ports"]
    devices = flatten(subcircuits, "core", ports)
    lines = [f".SUBCKT core {' '.join(ports)}"]
    for index, (_, kind, nets, params) in enumerate(devices, start=1):
        flat = {terminal: net.replace("/", "_") for terminal, net in nets.items()}
        lines.append(element(index, kind, flat, params))
    lines.append(".ENDS core")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="flat CDL of the core")
    parser.add_argument("cdl")
    parser.add_argument("--cells", nargs="+", type=Path, default=CELLS)
    args = parser.parse_args()
    write(args.cdl, args.cells)
