# =============================================================================
# drive.py    UP and DN current at 200 MHz with the clocks running
# =============================================================================

import sys

from measure import clocked
from measure.record import run_folder, run_post
from measure.sequence import DRIVE


def figures(record):
    # measured in the order zero, +1 ns, -1 ns
    (_, zero), (_, lead), (_, lag) = clocked.measured_charges(record, DRIVE)

    # the reset overlap cancels in each difference
    return {
        "up_ua": (lead - zero) / 1e-9 * 1e6,
        "dn_ua": (zero - lag) / 1e-9 * 1e6,
        "charge_zero_fc": zero * 1e15,
    }


def main():
    return run_post("drive", lambda: figures(clocked.read(run_folder() / "drive.dat", DRIVE)))


if __name__ == "__main__":
    sys.exit(main())
