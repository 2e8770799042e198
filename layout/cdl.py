# =============================================================================
# cdl.py    flat reference netlist of the core for the kit's LVS
# =============================================================================

import sys
from pathlib import Path

from layout.core import CELLS, MODELS, flatten, read_subcircuits

# The kit's deck reads the taps as wires, so NMOS bulks sit on vss and PMOS
# bulks on their wells' nets, as in the schematic. It drops devices with every
# terminal on one net, so the source array's dummies are left out.
MODEL_NAMES = {kind: model for model, kind in MODELS.items()}


def write(path):
    subcircuits = read_subcircuits(CELLS)
    ports = subcircuits["core"]["ports"]
    devices = flatten(subcircuits, "core", ports)
    lines = [f".SUBCKT core {' '.join(ports)}"]
    for index, (_, kind, nets, params) in enumerate(devices, start=1):
        terminals = " ".join(nets[terminal].replace("/", "_") for terminal in "dgsb")
        lines.append(f"M{index} {terminals} {MODEL_NAMES[kind]} W={params['w']} L={params['l']}")
    lines.append(".ENDS core")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write(sys.argv[1])
