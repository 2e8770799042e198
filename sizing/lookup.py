# =============================================================================
# lookup.py    read a device at a chosen gm/ID from the tables
# =============================================================================
"""python3 -m sizing.lookup lv_nmos 27 1.0 13 [current_ua]"""
import csv
import sys
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "build" / "sizing"
FIELDS = ["vgs", "id_w_ua_um", "vdsat", "gm_ro", "vth", "cgg_w_ff_um"]


def load(device: str, temp: int, length: float) -> dict:
    path = TABLES / f"gmid_{device}_{temp}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run python3 -m sizing.sweep")
    rows = [row for row in csv.DictReader(path.open()) if abs(float(row["l_um"]) - length) < 1e-9]
    if not rows:
        raise ValueError(f"no length {length} um in {path.name}")
    return {key: np.array([float(row[key]) for row in rows]) for key in ["gm_id"] + FIELDS}


def at_gmid(device: str, temp: int, length: float, gm_id: float) -> dict:
    table = load(device, temp, length)
    # gm/ID falls as Vgs rises: interpolate on the strong-inversion branch
    order = np.argsort(table["gm_id"])
    if not table["gm_id"].min() <= gm_id <= table["gm_id"].max():
        raise ValueError(f"gm/ID {gm_id} outside {table['gm_id'].min():.1f} to {table['gm_id'].max():.1f}")
    return {key: float(np.interp(gm_id, table["gm_id"][order], table[key][order])) for key in FIELDS}


def main(argv) -> int:
    if len(argv) not in (4, 5):
        print(__doc__)
        return 2
    device, temp, length, gm_id = argv[0], int(argv[1]), float(argv[2]), float(argv[3])
    point = at_gmid(device, temp, length, gm_id)
    for key, value in point.items():
        print(f"{key:12s} {value:.4g}")
    if len(argv) == 5:
        width = float(argv[4]) / point["id_w_ua_um"]
        print(f"{'w_um':12s} {width:.4g}")
        print(f"{'area_um2':12s} {width * length:.4g}")
        print(f"{'cgg_ff':12s} {width * point['cgg_w_ff_um']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
