# =============================================================================
# inl.py    INL and incremental gain of the +-2 ns sweep
# =============================================================================

import sys

import numpy as np

from measure import clocked
from measure.charge import inl_pct, steps
from measure.record import run_folder, run_post
from measure.sequence import INL


def figures(record):
    points = clocked.measured_charges(record, INL)
    phase = np.array([point[0] for point in points])
    charge = np.array([point[1] for point in points])
    gain = steps(phase, charge)
    zero = int(np.argmin(np.abs(phase)))
    return {
        "inl_pct": inl_pct(phase, charge),
        "step_min_ua": float(np.min(gain)) * 1e6,
        "step_max_ua": float(np.max(gain)) * 1e6,
        "step_below_zero_ua": float(gain[zero - 1]) * 1e6,
        "step_above_zero_ua": float(gain[zero]) * 1e6,
        "charge_zero_fc": float(charge[zero]) * 1e15,
    }


def main():
    return run_post("inl", lambda: figures(clocked.read(run_folder() / "inl.dat", INL)))


if __name__ == "__main__":
    sys.exit(main())
