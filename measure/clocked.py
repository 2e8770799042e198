# =============================================================================
# clocked.py    charge per measured cycle of a phase sequence
# =============================================================================

from measure.charge import cycle_charge
from measure.record import RecordError, read_wrdata, require_edges, rising_edges

COLUMNS = ("ref", "div", "iout")
PHASE_TOLERANCE = 10e-12


def read(path, sequence):
    return read_wrdata(path, COLUMNS, sequence.stop, min_points=20 * sequence.cycles)


def measured_charges(record, sequence):
    """(phase, charge) of every measured cycle, phase taken from the record.

    Edges are paired by count, so each measured phase must agree with the
    sequence, which catches a lost, extra or falling edge.
    """
    time = record["time"]
    ref_edges = require_edges(rising_edges(time, record["ref"]), sequence.cycles, "ref")
    div_edges = require_edges(rising_edges(time, record["div"]), sequence.cycles, "div")
    points = []
    for cycle, nominal in sequence.measured:
        ref_edge = ref_edges[cycle]
        div_edge = div_edges[cycle]
        phase = div_edge - ref_edge
        if abs(phase - nominal) > PHASE_TOLERANCE:
            raise RecordError(f"cycle {cycle}: phase {phase * 1e12:.1f} ps, "
                              f"expected {nominal * 1e12:.1f} ps")
        charge = cycle_charge(record, "iout", ref_edge, div_edge,
                              sequence.period, sequence.reset_s)
        points.append((phase, charge))
    return points
