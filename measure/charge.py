# =============================================================================
# charge.py    net charge per cycle and the transfer line
# =============================================================================

import numpy as np

from measure.record import RecordError


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------

def integrate(time, current, start, stop):
    """Trapezoidal integral of current over [start, stop], ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def peak(time, current, start, stop):
    """Largest magnitude of current over [start, stop], ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = current[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, current)
    return float(np.max(np.abs(np.concatenate((ends, inside)))))


def quiet_window(ref_edge, div_edge, period, reset_s):
    """One period that starts in the middle of the quiet gap before a pulse.

    The cycle before holds the same phase, so its activity ends
    |phase| + reset_s after its first edge, one period earlier.
    """
    first = min(ref_edge, div_edge)
    phase = abs(div_edge - ref_edge)
    gap = period - phase - reset_s
    if gap <= 0:
        raise RecordError(f"phase {phase:.4g} s leaves no quiet gap")
    start = first - 0.5 * gap
    return start, start + period


def cycle_charge(record, current, ref_edge, div_edge, period, reset_s):
    start, stop = quiet_window(ref_edge, div_edge, period, reset_s)
    return integrate(record["time"], record[current], start, stop)


# -----------------------------------------------------------------------------
# Line and steps
# -----------------------------------------------------------------------------

def fit_line(phase, charge):
    slope, intercept = np.polyfit(phase, charge, 1)
    return float(slope), float(intercept)


def inl_pct(phase, charge):
    """Largest distance from the least-squares line, in % of the line's span."""
    phase = np.asarray(phase)
    charge = np.asarray(charge)
    slope, intercept = fit_line(phase, charge)
    span = abs(slope) * (phase.max() - phase.min())
    if span == 0:
        raise RecordError("the transfer line has no span")
    residual = charge - (slope * phase + intercept)
    return float(100 * np.max(np.abs(residual)) / span)


def steps(phase, charge):
    """Charge difference over phase difference between adjacent points (A)."""
    return np.diff(np.asarray(charge)) / np.diff(np.asarray(phase))
