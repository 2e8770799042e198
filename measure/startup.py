# =============================================================================
# startup.py    settling, offset and device stress of the startup bench
# =============================================================================

import re
import sys

import numpy as np

from measure.record import RecordError, read_named, run_folder, run_post

RAMP_END = 1e-6
STOP = 21e-6
SAMPLES = 1051
QUIET = 5e-6

ERROR_TOLERANCE = 2e-3
OUTPUT_TOLERANCE = 0.01
BIAS_OUTPUTS = ("vcn", "vcp", "ibp", "iogate", "iload")
SIGNALS = ("vdd", "vddio", "dum", "vctrl") + BIAS_OUTPUTS

DEVICE = re.compile(r"^\s*(?:\d+\s*:\s*)?(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S*:sg13g2_(lv|hv)_[np]mos",
                    re.IGNORECASE)


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def require(record, names, what):
    missing = [name for name in names if name not in record]
    if missing:
        raise RecordError(f"{what} has no column {', '.join(missing)}")


def read_run(folder):
    record = read_named(folder / "startup.txt", STOP, SAMPLES)
    require(record, ("time",) + SIGNALS, "startup.txt")
    if len(record["time"]) != SAMPLES:
        raise RecordError(f"startup.txt: {len(record['time'])} samples, the bench writes {SAMPLES}")
    point = read_named(folder / "startup_op.txt")
    require(point, SIGNALS, "startup_op.txt")
    return record, {name: values[0] for name, values in point.items()}


def check_ramp(record):
    """The supply that starts at zero must reach full supply at RAMP_END."""
    time = record["time"]
    ramped = [name for name in ("vdd", "vddio") if abs(record[name][0]) < 1e-3 * record[name][-1]]
    if len(ramped) != 1:
        raise RecordError(f"expected one ramped supply, found {len(ramped)}")
    supply = record[ramped[0]]
    full = supply[-1]
    half = np.interp(RAMP_END / 2, time, supply)
    end = np.interp(RAMP_END, time, supply)
    if abs(half - full / 2) > 0.02 * full or abs(end - full) > 0.01 * full:
        raise RecordError(f"{ramped[0]} does not ramp to {full:.3g} V in {RAMP_END * 1e6:g} us")
    return ramped[0]


def check_operating_point(record, point):
    final_error = record["dum"][-1] - record["vctrl"][-1]
    point_error = point["dum"] - point["vctrl"]
    if abs(final_error - point_error) > ERROR_TOLERANCE:
        raise RecordError(f"buffer error {final_error * 1e3:.2f} mV at the end, "
                          f"{point_error * 1e3:.2f} mV at the operating point")
    for name in BIAS_OUTPUTS:
        final = record[name][-1]
        if abs(final - point[name]) > OUTPUT_TOLERANCE * abs(point[name]):
            raise RecordError(f"{name} ends at {final:.4f} V, operating point {point[name]:.4f} V")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def settle_time(record):
    """Time after the ramp until every trace stays within its tolerance."""
    time = record["time"]
    traces = [(record["dum"] - record["vctrl"], ERROR_TOLERANCE)]
    traces += [(record[name], OUTPUT_TOLERANCE * abs(record[name][-1])) for name in BIAS_OUTPUTS]

    settled = time[0]
    for trace, tolerance in traces:
        outside = np.nonzero(np.abs(trace - trace[-1]) > tolerance)[0]
        if len(outside):
            settled = max(settled, time[outside[-1] + 1])
    if settled > STOP - QUIET:
        raise RecordError(f"not settled {QUIET * 1e6:g} us before the end of the run")
    return settled - RAMP_END


def read_devices(path):
    if not path.is_file():
        raise RecordError(f"{path}: no such netlist")
    devices = []
    for line in path.read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, bulk, kind = match.groups()
            devices.append((name.lower(), kind.lower(), [drain.lower(), gate.lower(), source.lower(), bulk.lower()]))
    if not devices:
        raise RecordError(f"{path}: no lv or hv transistor")
    return devices


def largest_stress(nodes, devices):
    """Largest voltage between any two terminals of any lv and any hv device."""
    stress = {"lv": 0.0, "hv": 0.0}
    zero = np.zeros_like(nodes["time"])
    for name, kind, terminals in devices:
        missing = [node for node in terminals if node != "0" and node not in nodes]
        if missing:
            raise RecordError(f"no waveform of {missing[0]} ({name})")
        traces = np.array([zero if node == "0" else nodes[node] for node in terminals])
        span = np.max(traces.max(axis=0) - traces.min(axis=0))
        stress[kind] = max(stress[kind], span)
    return stress


def figures(folder):
    record, point = read_run(folder)
    check_ramp(record)
    check_operating_point(record, point)
    nodes = read_named(folder / "startup_nodes.txt", STOP, SAMPLES)
    stress = largest_stress(nodes, read_devices(folder / "startup_devices.txt"))
    return {
        "settle_us": settle_time(record) * 1e6,
        "offset_mv": (record["dum"][-1] - record["vctrl"][-1]) * 1e3,
        "vmax_lv": stress["lv"],
        "vmax_hv": stress["hv"],
    }


def main():
    return run_post("startup", lambda: figures(run_folder()))


if __name__ == "__main__":
    sys.exit(main())
