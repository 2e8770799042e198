# =============================================================================
# synth.py    synthetic pump records with known answers
# =============================================================================

import numpy as np

RAMP = 20e-12
EDGE = 50e-12


def clock(time, edges, high, vdd=1.2):
    """Clock with 50 ps edges rising at each edge and high for high[k]."""
    level = np.zeros_like(time)
    for edge, width in zip(edges, high):
        rise = np.clip((time - edge + EDGE / 2) / EDGE, 0, 1)
        fall = np.clip((time - edge - width + EDGE / 2) / EDGE, 0, 1)
        level += rise - fall
    return vdd * level


def pulse(time, start, stop):
    """Unit pulse from start to stop with short linear ramps (area stop - start)."""
    rise = np.clip((time - start) / RAMP + 0.5, 0, 1)
    fall = np.clip((time - stop) / RAMP + 0.5, 0, 1)
    return rise - fall


def grid(stop, corners, coarse=100e-12):
    points = [np.arange(0, stop, coarse), [stop]]
    for corner in corners:
        points.append(corner + np.array([-EDGE, -EDGE / 2, -RAMP / 2, 0, RAMP / 2, EDGE / 2, EDGE]))
    time = np.unique(np.concatenate(points))
    return time[(time >= 0) & (time <= stop)]


def div_widths(edges, high):
    """High times, shortened where a phase jump brings the next edge close."""
    following = list(edges[1:]) + [edges[-1] + 2 * high + 1e-9]
    return [min(high, 0.5 * (after - edge)) for edge, after in zip(edges, following)]


def pump(ref_edges, div_edges, stop, i_up, i_dn, reset_s=0.3e-9, div_duty=0.5, period=10e-9,
         leak=0.0):
    """Record of ref, div and the held-output current of an ideal tri-state PFD."""
    ends = [max(r, d) + reset_s for r, d in zip(ref_edges, div_edges)]
    corners = list(ref_edges) + list(div_edges) + ends
    corners += [r + period / 2 for r in ref_edges]
    corners += [d + w for d, w in zip(div_edges, div_widths(div_edges, div_duty * period))]
    time = grid(stop, corners)
    current = np.full_like(time, leak)
    for r, d, end in zip(ref_edges, div_edges, ends):
        current += i_up * pulse(time, r, end) - i_dn * pulse(time, d, end)
    ref = clock(time, ref_edges, [period / 2] * len(ref_edges))
    div = clock(time, div_edges, div_widths(div_edges, div_duty * period))
    return {"time": time, "ref": ref, "div": div, "iout": current}


def sequence_record(sequence, i_up, i_dn, **options):
    ref_edges = [sequence.first_edge + k * sequence.period for k in range(sequence.cycles)]
    div_edges = [r + phase for r, phase in zip(ref_edges, sequence.phases)]
    return pump(ref_edges, div_edges, sequence.stop, i_up, i_dn, period=sequence.period, **options)


def write_wrdata(path, record, names, keep=1.0):
    """Write as ngspice wrdata does, optionally only the first share of the points."""
    time = record["time"]
    count = int(len(time) * keep)
    columns = []
    for name in names:
        columns += [time[:count], record[name][:count]]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def spike(record, name, centre, height, width=100e-12):
    """Record with a triangle of height and base width added to one column."""
    corners = centre + np.array([-width / 2, 0, width / 2])
    time = np.union1d(record["time"], corners)
    spiked = {"time": time}
    for key, value in record.items():
        if key != "time":
            spiked[key] = np.interp(time, record["time"], value)
    spiked[name] = spiked[name] + height * np.clip(1 - np.abs(time - centre) / (width / 2), 0, None)
    return spiked


def thin(record, start, stop):
    """Record with every point between start and stop left out."""
    keep = (record["time"] <= start) | (record["time"] >= stop)
    return {key: value[keep] for key, value in record.items()}
