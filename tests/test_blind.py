# =============================================================================
# test_blind.py    blind zone on records with known recovery times
# =============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

import synth
from measure import blind
from measure.record import RecordError
from measure.sequence import BLIND

CASES = Path(__file__).parent / "cases"
VDD = 1.2
RISE = 100e-12


def edges():
    ref = [BLIND.first_edge + k * BLIND.period for k in range(BLIND.cycles)]
    div = [r + phase for r, phase in zip(ref, BLIND.phases)]
    return ref, div


def recovering(time, later, zone):
    """First stage pulled to zero 0.1 ns after later, back at 0.9 VDD zone after it."""
    start = later + zone - 0.9 * RISE
    level = np.clip((time - start) / RISE, 0, 1)
    low = (time > later + 0.1e-9) & (time < start)
    return np.where(low, 0.0, np.where(time >= start, level, 1.0))


def record(zone_dn=0.4e-9, zone_up=0.3e-9, names=("xdut.xcore.xpfd_first_up", "xdut.xcore.xpfd_first_dn"),
           reset=0.15e-9):
    """The earlier flip-flop's output high from its edge until reset after the later edge."""
    ref_edges, div_edges = edges()
    corners = ref_edges + div_edges + [r + BLIND.period / 2 for r in ref_edges]
    time = np.unique(np.round(synth.grid(BLIND.stop, corners, coarse=5e-12), 15))
    first = {side: np.full_like(time, VDD) for side in ("up", "dn")}
    output = {side: np.zeros_like(time) for side in ("up", "dn")}
    for cycle, phase in BLIND.measured:
        if phase < 0:
            side, earlier, later, zone = "dn", div_edges[cycle], ref_edges[cycle], zone_dn
        else:
            side, earlier, later, zone = "up", ref_edges[cycle], div_edges[cycle], zone_up
        first[side] = np.minimum(first[side], VDD * recovering(time, later, zone))
        output[side] = np.maximum(output[side], VDD * synth.pulse(time, earlier + 0.1e-9, later + reset))
    columns = {"time": time,
               "ref": synth.clock(time, ref_edges, [BLIND.period / 2] * BLIND.cycles, VDD),
               "div": synth.clock(time, div_edges, synth.div_widths(div_edges, BLIND.period / 2), VDD),
               "xdut.xcore.up": output["up"], "xdut.xcore.dn": output["dn"]}
    for name in names:
        columns[name] = first["up"] if name.endswith("up") else first["dn"]
    return columns


def write(folder, columns, keep=1.0):
    count = int(len(columns["time"]) * keep)
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*(c[:count] for c in columns.values()))]
    (folder / "blind.dat").write_text("\n".join(lines) + "\n")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = blind.main()
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in values.items()}


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("zone_dn, zone_up", [(0.4e-9, 0.3e-9), (0.25e-9, 0.6e-9)])
def test_blind_zone_is_the_worse_side_in_both_orders(zone_dn, zone_up):
    values = blind.figures(record(zone_dn, zone_up))
    assert values["blind_dn_ns"] == pytest.approx(zone_dn * 1e9, abs=0.005)
    assert values["blind_up_ns"] == pytest.approx(zone_up * 1e9, abs=0.005)
    assert values["blind_ns"] == pytest.approx(max(zone_dn, zone_up) * 1e9, abs=0.005)


def test_blind_zone_reads_the_schematic_names():
    values = blind.figures(record(names=("xdut.xcore.xpfd.first_up", "xdut.xcore.xpfd.first_dn")))
    assert values["blind_ns"] == pytest.approx(0.4, abs=0.005)


def test_blind_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path, record(0.5e-9, 0.2e-9))
    code, values = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert values["blind_ns"] == pytest.approx(0.5, abs=0.005)


# -----------------------------------------------------------------------------
# Records that must fail
# -----------------------------------------------------------------------------

def test_stage_not_precharged_before_the_next_edge_fails():
    with pytest.raises(RecordError):
        blind.figures(record(zone_dn=1.6e-9))


def test_late_output_sets_the_zone():
    values = blind.figures(record(zone_dn=0.3e-9, zone_up=0.2e-9, reset=0.45e-9))
    assert values["blind_ns"] == pytest.approx(0.45, abs=0.01)


def test_output_never_reset_fails():
    with pytest.raises(RecordError):
        blind.figures(record(reset=2e-9))


@pytest.mark.parametrize("names", [("xdut.xcore.xpfd_first_up",),
                                   ("xdut.xcore.xpfd_first_up", "xdut.xcore.xpfd_first_dn",
                                    "xdut.xcore.xpfd.first_dn")])
def test_missing_or_doubled_stage_fails(names):
    with pytest.raises(RecordError):
        blind.figures(record(names=names))


def test_lost_edge_fails():
    columns = record()
    ref_edges, _ = edges()
    hole = np.abs(columns["time"] - ref_edges[8]) < 0.2e-9
    columns["ref"][hole] = 0
    with pytest.raises(RecordError):
        blind.figures(columns)


def test_blind_main_fails_on_truncated_record(tmp_path, monkeypatch, capsys):
    write(tmp_path, record(), keep=0.6)
    code, values = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0 and not values


def test_blind_main_fails_on_garbled_record(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "garbled.dat", tmp_path / "blind.dat")
    code, values = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0 and not values
