# =============================================================================
# test_startup.py    startup measurement on synthetic records
# =============================================================================

import math
from pathlib import Path

import pytest

from measure import startup
from measure.startup import StartupError

STOP = 30e-6
SAMPLES = 1501
RAMP_END = 10e-6
FINALS = {"vctrl": 0.6, "vcn": 0.58, "vcp": 0.6, "ibp": 0.74, "ibuf": 2.57, "iload": 0.67}
CASES = Path(__file__).parent / "cases"


# -----------------------------------------------------------------------------
# Synthetic run folder
# -----------------------------------------------------------------------------

def waveforms(time, error_start=0.05, error_tau=1e-6, offset=0.001):
    values = {"time": time, "vdd": 1.2, "vddio": 3.3}
    for name, final in FINALS.items():
        values[name] = final * (1 - math.exp(-time / 0.5e-6))
    error = offset
    if time > RAMP_END:
        error += error_start * math.exp(-(time - RAMP_END) / error_tau)
    else:
        error += error_start
    values["dum"] = values["vctrl"] + error
    return values


def write_record(path, rows):
    names = list(rows[0])
    lines = [" ".join(names)]
    lines += [" ".join(f"{row[name]:.10e}" for name in names) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def make_folder(folder, rows, point=None):
    (folder / "run.sp").write_text((CASES / "startup_run.sp").read_text())
    (folder / "cells.spice").write_text((CASES / "startup_cells.spice").read_text())
    write_record(folder / "startup.txt", rows)
    write_record(folder / "startup_op.txt", [point or rows[-1]])
    return folder


def full_rows(**shape):
    step = STOP / (SAMPLES - 1)
    return [waveforms(index * step, **shape) for index in range(SAMPLES)]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_settling_time(tmp_path):
    figures = startup.measure(make_folder(tmp_path, full_rows()))
    expected = math.log(0.05 / 2e-3)
    assert figures["settle_us"] == pytest.approx(expected, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(1.0, abs=0.01)


def test_slower_error_doubles(tmp_path):
    figures = startup.measure(make_folder(tmp_path, full_rows(error_tau=2e-6)))
    expected = 2 * math.log(0.05 / 2e-3)
    assert figures["settle_us"] == pytest.approx(expected, abs=0.05)


def test_device_stress(tmp_path):
    figures = startup.measure(make_folder(tmp_path, full_rows()))
    assert figures["vmax_lv"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vmax_hv"] == pytest.approx(3.3, abs=1e-6)


# -----------------------------------------------------------------------------
# Records that must fail
# -----------------------------------------------------------------------------

def test_record_cut_at_60_percent(tmp_path):
    rows = full_rows()
    make_folder(tmp_path, rows[: int(0.6 * SAMPLES)], point=rows[-1])
    with pytest.raises(StartupError, match="stops at"):
        startup.measure(tmp_path)


def test_garbled_record(tmp_path):
    make_folder(tmp_path, full_rows())
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    lines[700] = lines[700][:25] + " #garbled"
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(StartupError):
        startup.measure(tmp_path)


def test_missing_record(tmp_path):
    make_folder(tmp_path, full_rows())
    (tmp_path / "startup.txt").unlink()
    with pytest.raises(StartupError, match="missing"):
        startup.measure(tmp_path)


def test_final_differs_from_operating_point(tmp_path):
    rows = full_rows()
    point = dict(rows[-1])
    point["vcn"] *= 1.03
    make_folder(tmp_path, rows, point=point)
    with pytest.raises(StartupError, match="vcn"):
        startup.measure(tmp_path)


def test_main_fails_without_figures(tmp_path, monkeypatch, capsys):
    rows = full_rows()
    make_folder(tmp_path, rows[: int(0.6 * SAMPLES)], point=rows[-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() != 0
    assert "settle_us" not in capsys.readouterr().out
