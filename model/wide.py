# =============================================================================
# wide.py    model transfer over +-9 ns against the wide sweep
# =============================================================================
# Run after `make model-wide`, which leaves each corner's model record and
# wide record in build/sweeps.

import json
import sys
from pathlib import Path

import numpy as np

from measure import clocked
from measure.sequence import WIDE
from model.transfer import Parameters, transfer

CORNERS = ("tt", "slow", "fast")


def load(folder, corner):
    record = json.loads((folder / f"model.{corner}.json").read_text())
    fields = record["parameters"]
    model = Parameters(**{name: tuple(value) if isinstance(value, list) else value
                          for name, value in fields.items()})
    points = clocked.measured_charges(clocked.read(folder / f"wide.{corner}.dat", WIDE), WIDE)
    return model, np.array([point[0] for point in points]), np.array([point[1] for point in points])


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/sweeps")
    print("| Corner | Phase (ns) | Model (fC) | Transistors (fC) | Difference (%FS) |")
    print("|---|---|---|---|---|")
    worst = {}
    for corner in CORNERS:
        model, phases, measured = load(folder, corner)
        predicted = transfer(model, phases)
        span = abs(np.polyfit(phases, predicted, 1)[0]) * (phases.max() - phases.min())
        difference = 100 * (predicted - measured) / span
        worst[corner] = float(np.max(np.abs(difference)))
        for phase, model_charge, charge, error in zip(phases, predicted, measured, difference):
            print(f"| {corner} | {phase * 1e9 + 0:+.1f} | {model_charge * 1e15:.1f} | {charge * 1e15:.1f} | {error:+.2f} |")
    for corner, value in worst.items():
        print(f"largest difference at {corner}: {value:.2f} %FS of the model's line over 18 ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
