# =============================================================================
# blind.py    blind zone of the phase detector
# =============================================================================

import sys

import numpy as np

from measure.record import RecordError, read_named, require_edges, rising_edges, run_folder, run_post
from measure.sequence import BLIND

PHASE_TOLERANCE = 10e-12
PRECHARGED = 0.9


def column(record, name):
    """A node of the core by its schematic (xpfd.first_up) or extracted (xpfd_first_up) name."""
    names = [key for key in record if key.endswith(name) or key.endswith(name.replace(".", "_"))]
    if len(names) != 1:
        raise RecordError(f"{name}: {len(names)} columns in the record, expected one")
    return record[names[0]]


def readiness(time, output, node, later_edge, next_edge, supply):
    """Time from the later edge until the flip-flop can take its next edge.

    It is ready once its output has fallen through half the supply and its
    first stage is back within 10 % of the supply. A reset that does not end
    or a stage that is not precharged before the next edge has no figure.
    """
    window = (time >= later_edge) & (time <= next_edge)
    falls = rising_edges(time[window], -output[window], -0.5 * supply)
    if len(falls) == 0:
        raise RecordError(f"output not reset between {later_edge:.4g} s and {next_edge:.4g} s")
    low = window & (node < PRECHARGED * supply)
    if node[np.flatnonzero(window)[-1]] < PRECHARGED * supply:
        raise RecordError(f"first stage not precharged before the edge at {next_edge:.4g} s")
    ready = falls[0]
    if np.any(low):
        after = time >= time[np.flatnonzero(low)[-1]]
        ready = max(ready, rising_edges(time[after], node[after], PRECHARGED * supply)[0])
    return float(ready - later_edge)


def figures(record, sequence=BLIND):
    time = record["time"]
    supply = float(np.max(record["ref"]))
    ref_edges = require_edges(rising_edges(time, record["ref"]), sequence.cycles, "ref")
    div_edges = require_edges(rising_edges(time, record["div"]), sequence.cycles, "div")
    if len(ref_edges) != sequence.cycles or len(div_edges) != sequence.cycles:
        raise RecordError(f"{len(ref_edges)} ref and {len(div_edges)} div edges, expected {sequence.cycles}")

    zone = {}
    for cycle, nominal in sequence.measured:
        phase = div_edges[cycle] - ref_edges[cycle]
        if abs(phase - nominal) > PHASE_TOLERANCE:
            raise RecordError(f"cycle {cycle}: phase {phase * 1e12:.1f} ps, expected {nominal * 1e12:.1f} ps")
        # the earlier clock's flip-flop must be ready for its next edge
        if nominal < 0:
            later, following, side = ref_edges[cycle], div_edges[cycle + 1], "dn"
        else:
            later, following, side = div_edges[cycle], ref_edges[cycle + 1], "up"
        zone[side] = readiness(time, column(record, f"xcore.{side}"), column(record, f"xpfd.first_{side}"),
                               later, following, supply)

    return {
        "blind_ns": max(zone.values()) * 1e9,
        "blind_dn_ns": zone["dn"] * 1e9,
        "blind_up_ns": zone["up"] * 1e9,
    }


def main():
    return run_post("blind", lambda: figures(read_named(run_folder() / "blind.dat", BLIND.stop,
                                                         min_points=20 * BLIND.cycles)))


if __name__ == "__main__":
    sys.exit(main())
