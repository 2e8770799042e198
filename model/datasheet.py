# =============================================================================
# datasheet.py    datasheet and its plots from a sign-off run
# =============================================================================

import argparse
import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.transfer import Parameters, mismatch_pct, transfer  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (ROOT / "signoff" / "drumcp.limits.toml", ROOT / "signoff" / "drumcp.toml")
CORNERS = ("tt", "slow", "fast")
MODEL_CORNERS = ("tt", "slow")
FULL_SCALE_PHASE = 4e-9

PINS = [
    ("ref",   "input",  "vdd",   "Reference clock, rising edges compared"),
    ("div",   "input",  "vdd",   "Divided VCO clock, rising edges compared"),
    ("vctrl", "output", "vdd",   "Pump output and loop filter, VCO control"),
    ("iref",  "input",  "vdd",   "Bias current input, 10 uA into the pin"),
    ("trim0", "input",  "vdd",   "Pump current trim, bit 0 (static)"),
    ("trim1", "input",  "vdd",   "Pump current trim, bit 1 (static)"),
    ("vdd",   "supply", "",      "Core supply"),
    ("vddio", "supply", "",      "I/O supply of the buffer's first stage"),
    ("vss",   "ground", "",      "Ground and substrate"),
]

# figures printed by the posts that no row holds: (figure, meaning, unit, format)
SWITCHING = [
    ("lock.ripple_mv",     "Ripple of vctrl at fref, peak amplitude",                  "mV",  ".3f"),
    ("lock.spur_dbc",      "Reference spur, estimate from the ripple at 100 MHz/V",    "dBc", ".1f"),
    ("inl.switch_peak_ua", "Largest output current in the measured zero-phase cycle",  "uA",  ".0f"),
]

# meanings that say more than the limits file's wording: the wide bench's
# points (measure/sequence.py, WIDE) are not spaced evenly over +-9 ns
MEANINGS = {
    "wide_monotonic": "Smallest net-charge step between the wide bench's points, 1 ns apart within "
                      "+-7 ns and 0.5 ns apart from 8 to 9 ns",
}

# what the wide bench's points miss (design failures, section 9.7)
WIDE_FLAT = ["Between the wide bench's points, from 8.2 to 8.9 ns on each side, the charge",
             "is flat or falls by up to 0.63 fC at tt, slow and fast (walks in 0.1 ns steps",
             "outside the sign-off run, on the circuits of commit f912580 with the drawn",
             "core extracted; design failures, section 9.7), so monotonic charge up to",
             "90 % of the period is not met there (open item wide_flat)."]

# trim mirror: eight input units, seven fixed branch units, one on trim0, two on trim1
TRIM_UNITS = {(0, 0): 7, (0, 1): 8, (1, 0): 9, (1, 1): 10}


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_rows():
    rows = []
    for config in CONFIGS:
        rows += tomllib.loads(config.read_text()).get("spec", [])
    return rows


def read_corners():
    return tomllib.loads(CONFIGS[0].read_text())["corner"]


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    values = defaultdict(lambda: defaultdict(list))
    netlist = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].replace(",", " ").split()[0]
            values[entry["row"]][corner].append(float(entry["value"]))
            netlist[entry["row"]] = entry["netlist"]
    return values, netlist


def read_printed(run, figures):
    """Figures that the posts printed at each corner, from each run's post.log.

    A corner that the run does not hold gives no entry; a figure printed
    with a value that is no number stops the datasheet.
    """
    found = defaultdict(dict)
    for figure in figures:
        bench, name = figure.split(".")
        for corner in CORNERS:
            path = run / "spec" / bench / corner / "post.log"
            if not path.is_file():
                continue
            for line in path.read_text().splitlines():
                match = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line)
                if not match:
                    continue
                try:
                    found[figure][corner] = float(match.group(1))
                except ValueError:
                    raise SystemExit(f"{path}: {name} is {match.group(1)}") from None
    return found


def read_trim(sweeps):
    """Gain at each corner and code from the logs of `make trim`, if present."""
    measured = {}
    for corner in CORNERS:
        path = sweeps / f"trim.{corner}.log" if sweeps else None
        if not path or not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = re.match(rf"trim {corner} code=(\d+(?:\.\d+)?): .*gain_ua=(\S+)", line)
            if match:
                measured.setdefault(corner, {})[int(float(match.group(1)))] = float(match.group(2))
    return measured


def read_model(run):
    records = {}
    for corner in MODEL_CORNERS:
        path = run / "spec" / "model" / corner / "model.json"
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")
        record = json.loads(path.read_text())
        fields = record["parameters"]
        record["model"] = Parameters(**{name: tuple(value) if isinstance(value, list) else value
                                        for name, value in fields.items()})
        records[corner] = record
    return records


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

def plot_transfer(records, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.6, 5.2), sharex=True)
    fine = np.linspace(-2e-9, 2e-9, 201)
    for corner, record in records.items():
        phase = np.array(record["phase_s"])
        measured = np.array(record["transistors_c"])
        line = upper.plot(fine * 1e9, transfer(record["model"], fine) * 1e15, label=f"model, {corner}")
        upper.plot(phase * 1e9, measured * 1e15, "o", color=line[0].get_color(), label=f"transistors, {corner}")
        slope, intercept = np.polyfit(phase, measured, 1)
        span = abs(slope) * FULL_SCALE_PHASE
        lower.plot(phase * 1e9, 100 * (measured - slope * phase - intercept) / span, "o-",
                   color=line[0].get_color(), label=f"transistors, {corner}")
        predicted = np.array(record["model_c"])
        lower.plot(phase * 1e9, 100 * (predicted - slope * phase - intercept) / span, "--",
                   color=line[0].get_color(), label=f"model, {corner}")
    upper.set_ylabel("net charge a cycle (fC)")
    upper.grid(True)
    upper.legend(fontsize=7)
    lower.set_xlabel("phase, divided clock after reference (ns)")
    lower.set_ylabel("from the transistors' line (%FS)")
    lower.grid(True)
    lower.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def single_plot(path, xlabel, ylabel, draw, log=False):
    figure, axis = plt.subplots(figsize=(5.6, 3.4))
    draw(axis)
    if log:
        axis.set_xscale("log")
        axis.set_yscale("log")
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both" if log else "major")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_currents(records, path):
    def draw(axis):
        for corner, record in records.items():
            model = record["model"]
            line = axis.plot(model.window_v, np.array(model.iup_a) * 1e6, "o-", label=f"UP, {corner}")
            axis.plot(model.window_v, np.array(model.idn_a) * 1e6, "s--", color=line[0].get_color(),
                      label=f"DN, {corner}")
    single_plot(path, "output voltage (V)", "source current (uA)", draw)


def plot_noise(records, path):
    def draw(axis):
        for corner, record in records.items():
            axis.plot(record["noise_hz"], np.array(record["noise_a"]) * 1e12, label=corner)
    single_plot(path, "frequency (Hz)", "output current noise (pA/rtHz)", draw, log=True)


# -----------------------------------------------------------------------------
# Text
# -----------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return lines


def figure_text(numbers):
    if not numbers:
        return "-"
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def source_text(name, netlist, core_rows):
    if name == "model":
        return "model against extracted core"
    if netlist.get(name) == "layout":
        return "extracted"
    return "extracted core, schematic rest" if name in core_rows else "schematic"


def switching_table(run, whole):
    printed = read_printed(run, [figure for figure, *_ in SWITCHING])
    lines = []
    for figure, meaning, unit, style in SWITCHING:
        if not printed[figure]:
            raise SystemExit(f"{run}: no corner of the run printed {figure}")
        corners = [format(printed[figure][corner], style) if corner in printed[figure] else "-"
                   for corner in CORNERS]
        source = "extracted core, schematic rest" if figure.split(".")[0] in whole else "schematic"
        lines.append((figure, meaning, unit, *corners, source))
    return table(["Figure", "Meaning", "Unit", "tt", "slow", "fast", "Source"], lines)


def heading(text, mark):
    return [text, mark * len(text), ""]


def write(run, out, commit, sweeps=None):
    rows = read_rows()
    values, netlist = read_values(run)
    records = read_model(run)
    out.mkdir(parents=True, exist_ok=True)
    plot_transfer(records, out / "datasheet_transfer.png")
    plot_currents(records, out / "datasheet_currents.png")
    plot_noise(records, out / "datasheet_noise.png")

    # rows whose bench simulates the whole circuit hold the extracted core
    benches = tomllib.loads(CONFIGS[1].read_text()).get("bench", [])
    whole = {bench["name"] for bench in benches
             if "deck" in bench and "cells/drumcp.spice" in (ROOT / bench["deck"]).read_text()}
    core_rows = {row["name"] for row in rows if row["figure"].split(".")[0] in whole}

    text = ["=" * 16, "drumcp datasheet", "=" * 16, "",
            f"Generated by ``python3 -m model.datasheet`` from the sign-off run of commit {commit}",
            "(``signoff run signoff/drumcp.toml``). Do not edit.", ""]

    text += heading("1 Description", "=")
    text += ["drumcp is the phase-frequency detector and charge pump of a microcontroller's",
             "system PLL on IHP SG13G2. A TSPC phase-frequency detector with its reset inside",
             "the latches drives a cascoded current-steering pump of 50 uA with a two-bit",
             "trim. A two-stage buffer holds the dummy branch at the output voltage, a",
             "cascode bias mirror is fed 10 uA, and an rppd and cap_cmim loop filter closes",
             "the output. The net charge a cycle follows the phase of the divided clock",
             "against the reference, with no dead zone, because the reset turns both",
             "sources on together for a short time every cycle.", ""]

    text += heading("2 Pins", "=")
    text += ["The pins of the top cell are listed below."]
    text += [""] + table(["Pin", "Direction", "Domain", "Function"], PINS) + [""]

    text += heading("3 Supplies, temperature and corners", "=")
    text += ["The core supply runs from 1.08 to 1.32 V, the I/O supply from 3.0 to 3.6 V and",
             "the temperature from -40 to 105 C. Every figure below is taken at the three",
             "corners of the following table."]
    corner_rows = [(corner["name"], corner.get("process", ""), f"{corner['vdd']:g}",
                    f"{corner.get('params', {}).get('vddio', '')}", f"{corner['temp']:g}",
                    corner.get("res", "typ")) for corner in read_corners()]
    text += [""] + table(["Corner", "Process", "vdd (V)", "vddio (V)", "Temperature (C)", "rppd and cap_cmim"],
                         corner_rows) + [""]

    text += heading("4 Characteristics", "=")
    text += ["Each row of the specification is given with its figure at every corner of the",
             "sign-off run. The source column says whether the figure comes from the model,",
             "the schematic or the extracted layout of the core. A stretch row gates nothing."]
    lines = []
    for row in rows:
        name = row["name"]
        corners = [figure_text(values[name].get(corner, [])) for corner in CORNERS]
        about = MEANINGS.get(name, row.get("about", name)) + (" (stretch)" if row.get("stretch") else "")
        lines.append((name, about, limit_text(row), row.get("unit", ""), *corners,
                      source_text(name, netlist, core_rows)))
    text += [""] + table(["Row", "Meaning", "Limit", "Unit", "tt", "slow", "fast", "Source"], lines) + [""]
    text += ["A dash marks a corner that the row does not ask for, or a figure that the",
             "run did not give. The project's list of open items holds every row that is",
             "missed, with its reason.", ""]
    text += WIDE_FLAT + [""]

    text += ["The output also carries a ripple at the reference frequency and the current",
             "spikes of the out cascodes' gate swings, which are given in the table below",
             "without a limit. The ripple A is the peak amplitude of the component of vctrl",
             "at fref over the last 20 reference cycles of the lock bench. The reference spur",
             "is an estimate from that ripple by narrow-band FM, with the bench VCO's gain",
             "Kvco of 100 MHz/V, as 20 log10(Kvco A / 2 fref). The switching current is the",
             "largest magnitude of the held output's current within the measured cycle at",
             "zero phase of the inl bench."]
    text += [""] + switching_table(run, whole) + [""]

    text += heading("5 Trim", "=")
    text += ["The two trim pins switch branch units of the pump's bias mirror, whose input",
             "holds eight units. The nominal current of each code follows from the units."]
    measured = read_trim(sweeps)
    header = ["trim1 trim0", "Branch units", "Nominal current (uA)"]
    if measured:
        header += [f"Gain at {corner} (uA)" for corner in CORNERS]
    trim_rows = []
    for (bit1, bit0), units in TRIM_UNITS.items():
        row = [f"{bit1}{bit0}", units, f"{50 * units / 8:.2f}"]
        if measured:
            code = 2 * bit1 + bit0
            row += [f"{measured[corner][code]:.2f}" if code in measured.get(corner, {}) else "-"
                    for corner in CORNERS]
        trim_rows.append(row)
    text += [""] + table(header, trim_rows) + [""]
    text += ["The default code is 01. The benches of section 4 run at the default code."]
    if measured:
        text += ["The gains come from the charge at -1 and +1 ns of the whole circuit with the",
                 "drawn core extracted, at each code, from ``make trim``, which runs outside CI."]
    text.append("")

    text += heading("6 Model of the transfer", "=")
    text += ["The net charge a cycle at phase phi is modelled as",
             "",
             "   Q(phi) = Iup (max(phi, 0) + t_rst) - Idn (max(-phi, 0) + t_rst) + Qinj + Cp dVdum(phi)",
             "",
             "with the UP and DN currents taken along the output window from a static run of",
             "the pump, the overlap window t_rst (the PFD's reset stretched in the pump, for",
             "which both sources drive the output) and the charge at zero phase from a short run",
             "of the whole circuit, the capacitance that holds dum from an AC run of the",
             "buffer, and the coupling Cp from dum to the output from the core's netlist.",
             "dVdum is the droop of dum while the longer pulse's source is on the output.",
             "Qinj is the charge at zero phase less the overlap term. Each run is made by the",
             "model bench at the corner that it describes. The parameters follow."]
    parameter_rows = []
    for corner, record in records.items():
        figures = record["figures"]
        parameter_rows.append((corner, f"{figures['iup_ua']:.2f}", f"{figures['idn_ua']:.2f}",
                               f"{figures['window_pct']:.2f}", f"{figures['t_rst_ps']:.0f}",
                               f"{figures['q_inj_fc']:.2f}", f"{figures['c_dum_pf']:.2f}",
                               f"{figures['c_p_ff']:.1f}", f"{figures['error_pct']:.2f}"))
    text += [""] + table(["Corner", "Iup (uA)", "Idn (uA)", "Mismatch (%)", "t_rst (ps)", "Qinj (fC)",
                          "Cdum (pF)", "Cp (fF)", "Error (%FS)"], parameter_rows) + [""]
    text += ["The error is the largest distance between the model and the transistors at 11",
             "points over +-2 ns, in % of the transistors' line over 4 ns. The transistors",
             "run the whole circuit with the drawn core extracted. The first figure shows",
             "both, and the distance of each from the transistors' line.", "",
             ".. image:: datasheet_transfer.png", "",
             "The currents along the output window set the drift of the gain and of the",
             "mismatch (largest mismatch over the window in the table above).", "",
             ".. image:: datasheet_currents.png", ""]
    for corner, record in records.items():
        mismatch = mismatch_pct(record["model"])
        text.append(f"At {corner} the mismatch runs from {mismatch.min():.2f} to {mismatch.max():.2f} % "
                    "across the window.")
    text.append("")

    text += heading("7 Noise", "=")
    text += ["The output current noise with the UP source steered to the output is an",
             "estimate from .noise of the pump with its bias and buffer, because ngspice",
             "has no periodic noise analysis. It holds for one source on and says nothing",
             "of the switching itself.", "",
             ".. image:: datasheet_noise.png", ""]
    noise_rows = [(corner, f"{record['figures']['noise_pa']:.1f}") for corner, record in records.items()]
    text += table(["Corner", "Noise at 1 MHz (pA/rtHz)"], noise_rows) + [""]

    text += heading("8 Layout", "=")
    text += ["The drawn core holds the phase detector, the pump's sources, cascodes,",
             "steering logic and drivers in two halves mirrored about one axis, with the",
             "source arrays at their outer ends and the trim mirror beyond the DN source.", "",
             ".. image:: core.png", ""]

    (out / "datasheet.rst").write_text("\n".join(text))
    return out / "datasheet.rst"


def main():
    parser = argparse.ArgumentParser(description="datasheet from a sign-off run")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "drumcp")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--commit", default="unknown")
    parser.add_argument("--sweeps", type=Path, default=None, help="folder of the `make trim` logs")
    args = parser.parse_args()
    print(write(args.run, args.out, args.commit, args.sweeps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
