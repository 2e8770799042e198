# =============================================================================
# sequence.py    phase sequences of the clocked benches
# =============================================================================
# Phase is the divided-clock edge time less the reference edge time, so a
# positive phase means the reference leads and UP is the longer pulse.

from dataclasses import dataclass


@dataclass(frozen=True)
class Sequence:
    name: str
    period: float            # reference period (s)
    first_edge: float        # first reference rising edge, 50 % point (s)
    phases: tuple            # phase of every cycle (s)
    measured: tuple          # (cycle index, phase) of each measured point
    reset_s: float = 0.3e-9  # allowance for the reset pulse in the quiet gap

    @property
    def cycles(self):
        return len(self.phases)

    @property
    def stop(self):
        return self.first_edge + self.cycles * self.period


def _build(name, period, warmup, points, repeats, warmup_phase=0.0):
    phases = [warmup_phase] * warmup
    measured = []
    for phase in points:
        phases += [phase] * repeats
        measured.append((len(phases) - 1, phase))
    return Sequence(name, period, 5e-9, tuple(phases), tuple(measured))


# -----------------------------------------------------------------------------
# Sequences
# -----------------------------------------------------------------------------

# inl: 41 points 100 ps apart over +-2 ns, two cycles each, second measured.
# The warm-up runs at the first point's phase. The first steps still carry
# the lines' recovery from the start and move by up to 0.5 uA between 5 and
# 15 warm-up cycles, while the steps next to zero move by less than 0.1 uA.
INL_POINTS = [round((-20 + j) * 100e-12, 15) for j in range(41)]
INL = _build("inl", 10e-9, 5, INL_POINTS, 2, warmup_phase=INL_POINTS[0])


def _wide(name, period, warmup, points, outer, slew):
    """Inner points entered from zero phase, each outer group walked in order.

    Each inner point and each outer group starts from zero phase, and the
    phase moves at most slew a cycle towards a negative target and away from
    a positive one. A divided clock 20 % off moves 2 ns a cycle at 100 MHz,
    so no cycle of the divided clock is shorter than the period less slew.
    Every point is held for two cycles and measured in the second.
    """
    groups = [[phase] for phase in points] + [list(group) for group in outer]
    groups.sort(key=lambda group: group[0])
    phases = [0.0] * warmup
    measured = []
    for group in groups:
        phases.append(0.0)
        first = group[0]
        if first < 0:
            steps = int(-first // slew)
            phases += [round(-k * slew, 15) for k in range(1, steps + 1) if k * slew < -first]
        for phase in group:
            phases += [phase] * 2
            measured.append((len(phases) - 1, phase))
        last = group[-1]
        if last > 0:
            steps = int(last // slew)
            phases += [round(last - k * slew, 15) for k in range(1, steps + 1) if last - k * slew > 0]

    # the last point is not left again
    phases = phases[:measured[-1][0] + 1]
    return Sequence(name, period, 5e-9, tuple(phases), tuple(measured))


# wide: 1 ns apart within +-7 ns, each point entered from zero phase. Beyond,
# each side is walked out from 8 ns to 9 ns in 0.5 ns steps and back to
# 8.5 ns, so the point whose windows come nearest to merging at the next
# edge is reached from both sides.
WIDE_INNER = [round((-7 + j) * 1e-9, 15) for j in range(15)]
WIDE_OUTER = ([-8e-9, -8.5e-9, -9e-9, -8.5e-9], [8e-9, 8.5e-9, 9e-9, 8.5e-9])
WIDE = _wide("wide", 10e-9, 15, WIDE_INNER, WIDE_OUTER, 2e-9)

# drive: UP and DN charge at 200 MHz. The bench holds vcn and vcp under the
# drivers' mean load for the 15 cycles at zero phase.
DRIVE = _build("drive", 5e-9, 15, [0.0, 1e-9, -1e-9], 5)

# model: the transistors at the model's 11 points over +-2 ns, 400 ps apart
MODEL_POINTS = [round((-5 + j) * 400e-12, 15) for j in range(11)]
MODEL = _build("model", 10e-9, 5, MODEL_POINTS, 2, warmup_phase=MODEL_POINTS[0])

# blind: held 1.5 ns short of a whole period on each side, so the earlier
# clock's next edge follows the later edge by 1.5 ns. Each side is entered
# and left at no more than 2 ns a cycle, and the second of its three held
# cycles is measured.
BLIND_PHASES = (0.0, 0.0, 0.0, -2e-9, -4e-9, -6e-9, -8e-9, -8.5e-9, -8.5e-9, -8.5e-9,
                -6.5e-9, -4.5e-9, -2.5e-9, -0.5e-9, 1.5e-9, 3.5e-9, 5.5e-9, 7.5e-9,
                8.5e-9, 8.5e-9, 8.5e-9)
BLIND = Sequence("blind", 10e-9, 5e-9, BLIND_PHASES, ((8, -8.5e-9), (19, 8.5e-9)))

# charge_zero: 25 cycles at zero phase, the last and the fifth before it
# measured. The lines settle with a time constant of about 120 ns, but 25
# cycles keep a mismatch sample near a minute, so the difference of the two
# charges is printed to show how far the lines still move.
SETTLE = 5
ZERO = _build("charge_zero", 10e-9, 15, [0.0, 0.0], SETTLE)

SEQUENCES = {sequence.name: sequence for sequence in (INL, WIDE, DRIVE, MODEL, BLIND, ZERO)}
