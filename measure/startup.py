# =============================================================================
# startup.py    settling, offset and device stress of the startup bench
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

ERROR_TOLERANCE = 2e-3
OUTPUT_TOLERANCE = 0.01
BIAS_OUTPUTS = ("vcn", "vcp", "ibp", "ibuf", "iload")
DEVICE_CLASSES = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class StartupError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck and netlist
# -----------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise StartupError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spice_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def deck_parameters(path):
    values = {}
    for line in spice_lines(path):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[6:]):
                try:
                    values[name.lower()] = spice_number(value)
                except StartupError:
                    pass
    for name in ("stop_time", "samples", "ramp_end"):
        if name not in values:
            raise StartupError(f"the deck states no {name}")
    return values


def instance_parts(line):
    tokens = [token for token in line.split() if "=" not in token]
    return tokens[0].lower(), [node.lower() for node in tokens[1:-1]], tokens[-1].lower()


def read_subcircuits(paths):
    subcircuits = {}
    top = []
    current = None
    for path in paths:
        for line in spice_lines(path):
            word = line.split()[0].lower()
            if word == ".subckt":
                tokens = line.split()
                current = (tokens[1].lower(), [port.lower() for port in tokens[2:] if "=" not in port], [])
            elif word == ".ends":
                subcircuits[current[0]] = current
                current = None
            elif word.startswith("x"):
                (current[2] if current else top).append(instance_parts(line))
    return subcircuits, top


def flatten_devices(subcircuits, instances, nets=None, prefix=""):
    devices = []
    nets = nets or {}
    for name, nodes, model in instances:
        mapped = [nets.get(node, node if node == "0" else prefix + node) for node in nodes]
        if model in DEVICE_CLASSES:
            devices.append((prefix + name, DEVICE_CLASSES[model], mapped))
        elif model in subcircuits:
            _, ports, body = subcircuits[model]
            inner = dict(zip(ports, mapped))
            devices += flatten_devices(subcircuits, body, inner, prefix + name + ".")
    return devices


# -----------------------------------------------------------------------------
# Waveform records
# -----------------------------------------------------------------------------

def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"missing record {path.name}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise StartupError(f"empty record {path.name}")
    names = [name.lower() for name in lines[0].split()]
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise StartupError(f"{path.name} line {number}: {len(fields)} fields, {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StartupError(f"{path.name} line {number}: garbled")
        if not all(math.isfinite(value) for value in values):
            raise StartupError(f"{path.name} line {number}: not finite")
        for column, value in zip(columns, values):
            column.append(value)
    return dict(zip(names, columns))


def signal(record, name):
    if name == "0":
        return [0.0] * len(record["time"])
    if name not in record:
        raise StartupError(f"no waveform of {name}")
    return record[name]


def check_length(record, parameters):
    time = record.get("time")
    if time is None:
        raise StartupError("record has no time column")
    samples = int(round(parameters["samples"]))
    stop = parameters["stop_time"]
    if time[-1] < stop * (1 - 1e-6):
        raise StartupError(f"record stops at {time[-1] * 1e6:.3f} us of {stop * 1e6:.3f} us")
    if len(time) != samples:
        raise StartupError(f"{len(time)} samples, the deck states {samples}")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise StartupError("time does not increase")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def settle_time(record, ramp_end):
    time = record["time"]
    error = [out - ctrl for out, ctrl in zip(signal(record, "dum"), signal(record, "vctrl"))]
    traces = [(error, ERROR_TOLERANCE)]
    for name in BIAS_OUTPUTS:
        trace = signal(record, name)
        traces.append((trace, OUTPUT_TOLERANCE * abs(trace[-1])))

    last_violation = -1
    for trace, tolerance in traces:
        final = trace[-1]
        for index in range(len(trace) - 1, -1, -1):
            if abs(trace[index] - final) > tolerance:
                last_violation = max(last_violation, index)
                break
    settled = time[last_violation + 1]
    return max(0.0, settled - ramp_end)


def check_operating_point(record, point):
    final_error = record["dum"][-1] - record["vctrl"][-1]
    point_error = signal(point, "dum")[0] - signal(point, "vctrl")[0]
    if abs(final_error - point_error) > ERROR_TOLERANCE:
        raise StartupError(f"buffer error {final_error * 1e3:.2f} mV at the end, "
                           f"{point_error * 1e3:.2f} mV at the operating point")
    for name in BIAS_OUTPUTS:
        final = record[name][-1]
        expected = signal(point, name)[0]
        if abs(final - expected) > OUTPUT_TOLERANCE * abs(expected):
            raise StartupError(f"{name} ends at {final:.4f} V, operating point {expected:.4f} V")


def largest_stress(record, devices):
    stress = {"lv": 0.0, "hv": 0.0}
    for _, kind, nodes in devices:
        traces = [signal(record, node) for node in nodes]
        for first in range(len(traces)):
            for second in range(first + 1, len(traces)):
                span = max(abs(a - b) for a, b in zip(traces[first], traces[second]))
                stress[kind] = max(stress[kind], span)
    return stress


def measure(folder):
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise StartupError("missing run.sp")
    parameters = deck_parameters(deck)
    record = read_record(folder / "startup.txt")
    point = read_record(folder / "startup_op.txt")
    check_length(record, parameters)
    for name in ("dum", "vctrl") + BIAS_OUTPUTS:
        signal(record, name)
    check_operating_point(record, point)

    netlists = [path for path in (folder / "cells.spice", deck) if path.is_file()]
    subcircuits, top = read_subcircuits(netlists)
    devices = flatten_devices(subcircuits, top)
    if not devices:
        raise StartupError("no lv or hv device found in the netlist")
    stress = largest_stress(record, devices)

    return {
        "settle_us": round(settle_time(record, parameters["ramp_end"]) * 1e6, 6),
        "offset_mv": (record["dum"][-1] - record["vctrl"][-1]) * 1e3,
        "vmax_lv": stress["lv"],
        "vmax_hv": stress["hv"],
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except (StartupError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
