# =============================================================================
# lock.py    phase error of the closed loop
# =============================================================================

import sys

import numpy as np

from measure.record import read_wrdata, require_edges, rising_edges, run_folder, run_post

PERIOD = 10e-9
FIRST_EDGE = 5e-9
CYCLES = 60
LAST = 20


def stop_time():
    return FIRST_EDGE + CYCLES * PERIOD


def figures(record):
    """Largest distance from a reference edge to its nearest divided edge."""
    time = record["time"]
    ref_edges = require_edges(rising_edges(time, record["ref"]), CYCLES, "ref")
    div_edges = require_edges(rising_edges(time, record["div"]), CYCLES // 2, "div")
    last = ref_edges[-LAST:]
    index = np.clip(np.searchsorted(div_edges, last), 1, len(div_edges) - 1)
    before = div_edges[index - 1]
    after = div_edges[index]
    nearest = np.where(np.abs(after - last) < np.abs(before - last), after, before)
    error = nearest - last
    return {
        "phase_error_ps": float(np.max(np.abs(error))) * 1e12,
        "phase_mean_ps": float(np.mean(error)) * 1e12,
        "vctrl_end_v": float(record["vctrl"][-1]),
    }


def main():
    def compute():
        record = read_wrdata(run_folder() / "lock.dat", ("ref", "div", "vctrl"),
                             stop_time(), min_points=10 * CYCLES)
        return figures(record)

    return run_post("lock", compute)


if __name__ == "__main__":
    sys.exit(main())
