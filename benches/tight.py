# =============================================================================
# tight.py    inl at typical with CI and with tight tolerances
# =============================================================================
# Run from the project root: python3 -m benches.tight. Writes build/tight/
# with its own configuration and records both runs in build/tight/report.txt.

import re
import subprocess
import sys
from pathlib import Path

from measure.sequence import INL

BUILD = Path("build/tight")
CONFIG = """include = "signoff/drumcp.limits.toml"

[library]
cells     = ["core", "bias", "buf", "lf"]
schematic = "cells/{{cell}}.spice"

[[cell]]
name      = "core"
schematic = ["cells/pfd.spice", "cells/cp.spice", "cells/core.spice"]

[spice]
options = "{options}"

[[bench]]
name = "inl"
deck = "{deck}"
post = "python3 -m measure.inl"
"""
STOP = f"{INL.stop * 1e9:g}n"
CI_TRAN = f"tran 50p {STOP}"
RUNS = {
    "ci":    ("reltol=1e-4 method=gear", CI_TRAN),
    "tight": ("reltol=1e-5 method=gear maxord=2", f"tran 1p {STOP} 0 1p"),
}
FIGURES = ("inl_pct", "step_min_ua", "step_max_ua", "step_below_zero_ua",
           "step_above_zero_ua", "tran_points")


def run(name, options, tran):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = Path("benches/inl.sp").read_text()
    if CI_TRAN + "\n" not in deck:
        raise SystemExit(f"benches/inl.sp: {CI_TRAN} not found")
    (folder / "inl.sp").write_text(deck.replace(CI_TRAN + "\n", tran + "\n"))
    config = folder / f"tight_{name}.toml"
    config.write_text(CONFIG.format(options=options, deck=folder / "inl.sp"))
    result = subprocess.run(["signoff", "sim", str(config), "inl", "--corner", "tt"],
                            capture_output=True, text=True)
    figures = {}
    for key, value in re.findall(r"(\w+)=(-?[0-9.eE+-]+)", result.stdout):
        figures[key] = float(value)
    log = Path(f"build/signoff/tight_{name}.sim.inl/spec/inl/tt/run.log")
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
                      log.read_text() if log.is_file() else "")
    if match is None or any(figure not in figures for figure in FIGURES):
        raise SystemExit(f"{name}: run failed\n{result.stdout}{result.stderr}")
    figures["cpu_s"] = float(match.group(1))
    return figures


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    results = {name: run(name, *settings) for name, settings in RUNS.items()}
    lines = [f"{'figure':22s} {'ci':>12s} {'tight':>12s}"]
    for figure in FIGURES + ("cpu_s",):
        lines.append(f"{figure:22s} {results['ci'][figure]:12.4g} {results['tight'][figure]:12.4g}")
    worst = max(abs(results["ci"][f] - results["tight"][f]) for f in ("step_min_ua", "step_max_ua"))
    lines.append(f"largest step difference {worst:.3f} uA (must be under 1 uA)")
    report = "\n".join(lines) + "\n"
    (BUILD / "report.txt").write_text(report)
    print(report, end="")
    return 0 if worst < 1 else 1


if __name__ == "__main__":
    sys.exit(main())
