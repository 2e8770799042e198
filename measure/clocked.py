# =============================================================================
# clocked.py    charge per measured cycle of a phase sequence
# =============================================================================

from measure.charge import cycle_charge, quiet_window
from measure.record import RecordError, read_wrdata, require_edges, rising_edges

COLUMNS = ("ref", "div", "iout")
PHASE_TOLERANCE = 10e-12


def read(path, sequence):
    return read_wrdata(path, COLUMNS, sequence.stop, min_points=20 * sequence.cycles)


def measured_edges(record, sequence):
    """(cycle, ref edge, div edge) of every measured cycle.

    Edges are paired by count, so each measured phase must agree with the
    sequence, which catches a lost, extra or falling edge.
    """
    time = record["time"]
    ref_edges = require_edges(rising_edges(time, record["ref"]), sequence.cycles, "ref")
    div_edges = require_edges(rising_edges(time, record["div"]), sequence.cycles, "div")
    edges = []
    for cycle, nominal in sequence.measured:
        phase = div_edges[cycle] - ref_edges[cycle]
        if abs(phase - nominal) > PHASE_TOLERANCE:
            raise RecordError(f"cycle {cycle}: phase {phase * 1e12:.1f} ps, "
                              f"expected {nominal * 1e12:.1f} ps")
        edges.append((cycle, ref_edges[cycle], div_edges[cycle]))
    return edges


def measured_charges(record, sequence):
    """(phase, charge) of every measured cycle, phase taken from the record."""
    points = []
    for _, ref_edge, div_edge in measured_edges(record, sequence):
        charge = cycle_charge(record, "iout", ref_edge, div_edge,
                              sequence.period, sequence.reset_s)
        points.append((div_edge - ref_edge, charge))
    return points


def measured_windows(record, sequence):
    """(start, stop) of every measured cycle, as its charge is taken."""
    return [quiet_window(ref_edge, div_edge, sequence.period, sequence.reset_s)
            for _, ref_edge, div_edge in measured_edges(record, sequence)]
