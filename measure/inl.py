# =============================================================================
# inl.py    INL and incremental gain of the +-2 ns sweep
# =============================================================================

import sys

import numpy as np

from measure import clocked
from measure.charge import inl_pct, peak, steps
from measure.record import require_resolution, run_folder, run_post
from measure.sequence import INL

# A thinned record would read the spikes low, and the bench's largest step is 50 ps.
PEAK_STEP = 100e-12


def figures(record):
    points = clocked.measured_charges(record, INL)
    phase = np.array([point[0] for point in points])
    charge = np.array([point[1] for point in points])
    gain = steps(phase, charge)
    zero = int(np.argmin(np.abs(phase)))

    # largest switching current within the cycle at zero phase
    start, stop = clocked.measured_windows(record, INL)[zero]
    require_resolution(record["time"], start, stop, PEAK_STEP)
    switching = peak(record["time"], record["iout"], start, stop)
    return {
        "inl_pct": inl_pct(phase, charge),
        "step_min_ua": float(np.min(gain)) * 1e6,
        "step_max_ua": float(np.max(gain)) * 1e6,
        "step_below_zero_ua": float(gain[zero - 1]) * 1e6,
        "step_above_zero_ua": float(gain[zero]) * 1e6,
        "charge_zero_fc": float(charge[zero]) * 1e15,
        "switch_peak_ua": switching * 1e6,
    }


def main():
    return run_post("inl", lambda: figures(clocked.read(run_folder() / "inl.dat", INL)))


if __name__ == "__main__":
    sys.exit(main())
