# =============================================================================
# lock.py    phase error of the closed loop
# =============================================================================

import math
import sys

import numpy as np

from measure.record import (RecordError, read_wrdata, require_edges, require_resolution, rising_edges,
                            run_folder, run_post)

PERIOD = 10e-9
FIRST_EDGE = 5e-9
CYCLES = 45
LAST = 20
EDGE_TOLERANCE = 10e-12

# gain of the bench VCO in lock.sp (Hz/V)
KVCO = 100e6


def stop_time():
    return FIRST_EDGE + CYCLES * PERIOD


def component(time, value, start, stop, frequency):
    """Peak amplitude of value's component at frequency over [start, stop].

    The window must hold a whole number of cycles. The value is taken as
    linear between the record's points and each piece is integrated
    exactly, so a constant gives no component however uneven the steps.
    """
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise RecordError(f"window of {cycles:.6g} cycles is not a whole number")
    if start < time[0] or stop > time[-1]:
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    keep = np.concatenate(([True], np.diff(t) > 0))
    t = t[keep]
    v = v[keep]

    s = -2j * np.pi * frequency
    wave = np.exp(s * t)
    slope = np.diff(v) / np.diff(t)
    integral = (v[-1] * wave[-1] - v[0] * wave[0]) / s - np.sum(slope * np.diff(wave)) / s**2
    return float(abs(2 * integral / (stop - start)))


def ripple(record, ref_edges):
    """Amplitude of vctrl at fref over the last cycles, and its spur by narrow-band FM."""
    # The window starts on the source's nominal edge, because the measured edges
    # lie a fraction of a ps late and the last cycle ends at the stop time.
    nominal = FIRST_EDGE + PERIOD * np.arange(CYCLES - LAST, CYCLES)
    if np.max(np.abs(ref_edges[-LAST:] - nominal)) > EDGE_TOLERANCE:
        raise RecordError("ref edges of the last cycles are off the reference period")
    start = nominal[0]
    stop = start + LAST * PERIOD
    require_resolution(record["time"], start, stop, PERIOD / 50)
    amplitude = component(record["time"], record["vctrl"], start, stop, 1 / PERIOD)
    if amplitude <= 0:
        raise RecordError("vctrl has no component at fref")
    return amplitude, 20 * math.log10(KVCO * amplitude * PERIOD / 2)


def figures(record):
    """Largest distance from a reference edge to its nearest divided edge, and the ripple."""
    time = record["time"]
    ref_edges = require_edges(rising_edges(time, record["ref"]), CYCLES, "ref")
    div_edges = require_edges(rising_edges(time, record["div"]), CYCLES // 2, "div")
    last = ref_edges[-LAST:]
    index = np.clip(np.searchsorted(div_edges, last), 1, len(div_edges) - 1)
    before = div_edges[index - 1]
    after = div_edges[index]
    nearest = np.where(np.abs(after - last) < np.abs(before - last), after, before)
    error = nearest - last
    amplitude, spur = ripple(record, ref_edges)
    return {
        "phase_error_ps": float(np.max(np.abs(error))) * 1e12,
        "phase_mean_ps": float(np.mean(error)) * 1e12,
        "vctrl_end_v": float(record["vctrl"][-1]),
        "ripple_mv": amplitude * 1e3,
        "spur_dbc": spur,
    }


def main():
    def compute():
        record = read_wrdata(run_folder() / "lock.dat", ("ref", "div", "vctrl"),
                             stop_time(), min_points=10 * CYCLES)
        return figures(record)

    return run_post("lock", compute)


if __name__ == "__main__":
    sys.exit(main())
