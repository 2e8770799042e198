# =============================================================================
# wide.py    sign and monotonicity over +-9 ns
# =============================================================================

import sys

import numpy as np

from measure import clocked
from measure.record import run_folder, run_post
from measure.sequence import WIDE


def figures(record):
    points = clocked.measured_charges(record, WIDE)
    phase = np.array([point[0] for point in points])
    charge = np.array([point[1] for point in points])

    # zero phase has no wrong sign
    signed = np.abs(phase) > 1e-12
    wrong = np.sign(charge[signed]) != np.sign(phase[signed])
    return {
        "sign_errors": int(np.count_nonzero(wrong)),
        "step_min_fc": float(np.min(np.diff(charge))) * 1e15,
        "charge_min_fc": float(charge[0]) * 1e15,
        "charge_max_fc": float(charge[-1]) * 1e15,
    }


def main():
    return run_post("wide", lambda: figures(clocked.read(run_folder() / "wide.dat", WIDE)))


if __name__ == "__main__":
    sys.exit(main())
