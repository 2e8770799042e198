# =============================================================================
# wide.py    sign and monotonicity over +-9 ns
# =============================================================================

import sys

import numpy as np

from measure import clocked
from measure.record import run_folder, run_post
from measure.sequence import WIDE


def readings(record):
    """Charges of every measured cycle, grouped by nominal phase."""
    grouped = {}
    points = clocked.measured_charges(record, WIDE)
    for (_, nominal), (_, charge) in zip(WIDE.measured, points):
        grouped.setdefault(nominal, []).append(charge)
    return grouped


def smallest_step(grouped):
    """Least charge rise between adjacent phases over every pair of readings.

    A phase reached from both sides has two readings, and each is paired
    with each reading of its neighbours.
    """
    ordered = sorted(grouped)
    return min(upper - lower
               for below, above in zip(ordered, ordered[1:])
               for lower in grouped[below]
               for upper in grouped[above])


def figures(record):
    grouped = readings(record)
    ordered = sorted(grouped)

    # zero phase has no wrong sign
    wrong = [phase for phase in ordered if phase != 0
             and any(np.sign(charge) != np.sign(phase) for charge in grouped[phase])]
    return {
        "sign_errors": len(wrong),
        "step_min_fc": smallest_step(grouped) * 1e15,
        "charge_min_fc": min(grouped[ordered[0]]) * 1e15,
        "charge_max_fc": max(grouped[ordered[-1]]) * 1e15,
    }


def main():
    return run_post("wide", lambda: figures(clocked.read(run_folder() / "wide.dat", WIDE)))


if __name__ == "__main__":
    sys.exit(main())
