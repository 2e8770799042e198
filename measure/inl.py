# =============================================================================
# inl.py    INL and incremental gain of the +-2 ns sweep
# =============================================================================

import sys

import numpy as np

from measure import clocked
from measure.charge import inl_pct, steps
from measure.record import RecordError, emit, run_folder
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
    try:
        record = clocked.read(run_folder() / "inl.dat", INL)
        values = figures(record)
    except RecordError as error:
        print(f"inl: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
