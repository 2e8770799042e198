# =============================================================================
# freq.py    frequency detection with the divided clock 20 % off
# =============================================================================

import os
import sys

from measure.charge import integrate
from measure.record import RecordError, read_wrdata, require_edges, rising_edges, run_folder, run_post

ICP = 50e-6
WARMUP = 2
MEASURED = 10
FIRST_EDGE = 5e-9


def stop_time(fref):
    return FIRST_EDGE + (WARMUP + MEASURED) / fref


def figures(record, fref, ratio):
    """Mean charge a cycle over Icp/fref, positive where it corrects.

    A slow divided clock (ratio below 1) must give UP charge, a fast one DN.
    """
    period = 1 / fref
    time = record["time"]
    ref_edges = require_edges(rising_edges(time, record["ref"]), WARMUP + MEASURED, "ref")
    div_edges = rising_edges(time, record["div"])
    expected = ratio * (ref_edges[-1] - FIRST_EDGE) / period
    if abs(len(div_edges) - 1 - expected) > 1.5:
        raise RecordError(f"div: {len(div_edges)} rising edges, expected about {expected + 1:.1f}")

    start = ref_edges[WARMUP] - period / 4
    charge = integrate(time, record["iout"], start, start + MEASURED * period)
    correcting = 1 if ratio < 1 else -1
    return {
        "detect_pct": 100 * correcting * charge / (MEASURED * ICP * period),
        "charge_fc": charge / MEASURED * 1e15,
    }


def parameter(name):
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise RecordError(f"SIGNOFF_{name.upper()} is not set")
    return float(text)


def main():
    def compute():
        fref = parameter("fref")
        ratio = parameter("ratio")
        record = read_wrdata(run_folder() / "freq.dat", ("ref", "div", "iout"),
                             stop_time(fref), min_points=1000)
        return figures(record, fref, ratio)

    return run_post("freq", compute)


if __name__ == "__main__":
    sys.exit(main())
