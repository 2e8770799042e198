# =============================================================================
# charge_zero.py    net charge a cycle at zero phase after settling
# =============================================================================

import sys

from measure import clocked
from measure.record import run_folder, run_post
from measure.sequence import ZERO


def figures(record):
    (_, earlier), (_, last) = clocked.measured_charges(record, ZERO)
    return {
        "charge_zero_fc": last * 1e15,
        "settle_fc": (last - earlier) * 1e15,
    }


def main():
    return run_post("charge_zero", lambda: figures(clocked.read(run_folder() / "charge_zero.dat", ZERO)))


if __name__ == "__main__":
    sys.exit(main())
