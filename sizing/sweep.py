# =============================================================================
# sweep.py    gm/ID, ID/W, Vdsat and gm ro tables from the kit
# =============================================================================
"""Sweep the kit's sg13_lv and sg13_hv MOS models into sizing tables.

Writes build/sizing/gmid_<device>_<temp>.csv, one row per (L, Vgs), and
build/sizing/inverter_delay.csv. Run: python3 -m sizing.sweep
"""
import csv
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sizing"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# -----------------------------------------------------------------------------
# Sweep plan
# -----------------------------------------------------------------------------

DEVICES = {
    #  name        library          section  polarity  vds   vgs_max  lengths (um)
    "lv_nmos": ("cornerMOSlv.lib", "mos_tt", +1, 0.6, 1.2, [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.2, 1.5, 2, 3, 4]),
    "lv_pmos": ("cornerMOSlv.lib", "mos_tt", -1, 0.6, 1.2, [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.2, 1.5, 2, 3, 4]),
    "hv_nmos": ("cornerMOShv.lib", "mos_tt", +1, 1.2, 3.3, [0.45, 0.6, 0.8, 1, 1.5, 2, 3, 4]),
    "hv_pmos": ("cornerMOShv.lib", "mos_tt", -1, 1.2, 3.3, [0.4, 0.6, 0.8, 1, 1.5, 2, 3, 4]),
}
TEMPS = [-40, 27, 105]
WIDTH_UM = 5.0
COLUMNS = ["ids", "gm", "gds", "vdss", "vth", "cgg"]


def spiceinit(folder: Path) -> None:
    shutil.copy(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")


def run_ngspice(deck: Path) -> None:
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}: {result.stderr[-2000:]}")


# -----------------------------------------------------------------------------
# gm/ID sweep
# -----------------------------------------------------------------------------

def gmid_deck(device: str, temp: float, folder: Path) -> Path:
    library, section, polarity, vds, vgs_max, lengths = DEVICES[device]
    model = "sg13_" + device
    lines = [f"gmid {device} {temp} C",
             f".lib {MODELS / library} {section}",
             f".temp {temp}",
             f"vd d 0 {polarity * vds}",
             "vg g 0 0"]
    saves = []
    for index, length in enumerate(lengths):
        name = f"xm{index}"
        lines.append(f"{name} d g 0 0 {model} w={WIDTH_UM}u l={length}u ng=1")
        for column in COLUMNS:
            saves.append(f"@n.{name}.n{model}[{column}]")
    step = 0.01
    lines += [".control",
              "set num_threads=1",
              "option numdgt=7",
              "save " + " ".join(saves),
              f"dc vg 0 {polarity * vgs_max} {polarity * step}",
              f"wrdata {device}.dat " + " ".join(saves),
              ".endc",
              ".end"]
    deck = folder / f"{device}_{temp}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def gmid_table(device: str, temp: float) -> Path:
    folder = OUT / "runs" / f"{device}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = gmid_deck(device, temp, folder)
    run_ngspice(deck)
    data = np.loadtxt(folder / f"{device}.dat")
    _, _, polarity, vds, _, lengths = DEVICES[device]
    table = OUT / f"gmid_{device}_{temp}.csv"
    width = WIDTH_UM
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["l_um", "vgs", "id_w_ua_um", "gm_id", "vdsat", "gm_ro", "vth", "cgg_w_ff_um"])
        for index, length in enumerate(lengths):
            block = data[:, 2 * index * len(COLUMNS):2 * (index + 1) * len(COLUMNS)]
            vgs = np.abs(block[:, 0])
            ids, gm, gds, vdss, vth, cgg = (np.abs(block[:, 2 * k + 1]) for k in range(len(COLUMNS)))
            for row in range(len(vgs)):
                if ids[row] < 1e-10 * width:
                    continue
                writer.writerow([length, round(vgs[row], 4),
                                 f"{ids[row] / width * 1e6:.5g}",
                                 f"{gm[row] / ids[row]:.4g}",
                                 f"{vdss[row]:.4g}",
                                 f"{gm[row] / max(gds[row], 1e-15):.4g}",
                                 f"{vth[row]:.4g}",
                                 f"{cgg[row] / width * 1e15 * 1e-6 * 1e6:.4g}"])
    return table


# -----------------------------------------------------------------------------
# Inverter delay
# -----------------------------------------------------------------------------

CORNERS = [("tt", "mos_tt", 1.2, 27), ("slow", "mos_ss", 1.08, -40), ("fast", "mos_ff", 1.32, 105)]
INVERTER_WN = [0.3, 0.5, 1.0, 2.0]
FANOUTS = [1, 2, 4]


def inverter_deck(corner, wn: float, fanout: int, folder: Path) -> Path:
    name, section, vdd, temp = corner
    wp = 2 * wn
    lines = [f"inverter {name} wn={wn} fo={fanout}",
             f".lib {MODELS / 'cornerMOSlv.lib'} {section}",
             f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 100p 50p 50p 1n 2n)"]

    def inverter(instance, a, y, scale=1):
        return [f"xn{instance} {y} {a} 0 0 sg13_lv_nmos w={wn * scale}u l=0.13u",
                f"xp{instance} {y} {a} vdd vdd sg13_lv_pmos w={wp * scale}u l=0.13u"]
    lines += inverter("s", "in", "a")
    lines += inverter("d", "a", "y")
    for k in range(fanout):
        lines += inverter(f"l{k}", "y", f"o{k}")
    lines += [".control", "set num_threads=1", "tran 2p 2.2n",
              f"meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} fall=1",
              f"meas tran tplh trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1",
              "echo \"delay $&tphl $&tplh\" > delay.txt",
              ".endc", ".end"]
    deck = folder / "inv.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def inverter_point(args):
    corner, wn, fanout = args
    folder = OUT / "runs" / f"inv_{corner[0]}_{wn}_{fanout}"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    run_ngspice(inverter_deck(corner, wn, fanout, folder))
    fields = (folder / "delay.txt").read_text().split()
    if len(fields) != 3 or fields[0] != "delay":
        raise RuntimeError(f"no delay in {folder}")
    return corner[0], wn, fanout, float(fields[1]), float(fields[2])


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = max(1, min(8, os.cpu_count() or 1))
    with ThreadPoolExecutor(jobs) as pool:
        tables = list(pool.map(lambda dt: gmid_table(*dt), [(d, t) for d in DEVICES for t in TEMPS]))
        points = list(pool.map(inverter_point, [(c, w, f) for c in CORNERS for w in INVERTER_WN for f in FANOUTS]))
    with (OUT / "inverter_delay.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "wn_um", "fanout", "tphl_ps", "tplh_ps"])
        for corner, wn, fanout, tphl, tplh in points:
            writer.writerow([corner, wn, fanout, f"{tphl * 1e12:.1f}", f"{tplh * 1e12:.1f}"])
    for table in tables:
        print(table.relative_to(ROOT))
    print((OUT / "inverter_delay.csv").relative_to(ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
