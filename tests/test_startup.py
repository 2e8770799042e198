# =============================================================================
# test_startup.py    startup measurement on synthetic records
# =============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import startup
from measure.record import RecordError, read_named

CASES = Path(__file__).parent / "cases"
FINALS = {"vctrl": 0.6, "vcn": 0.54, "vcp": 0.58, "ibp": 0.74, "iogate": 2.57, "iload": 0.67}
COLUMNS = ("vdd", "vddio", "dum", "vctrl") + startup.BIAS_OUTPUTS


# -----------------------------------------------------------------------------
# Synthetic run folder
# -----------------------------------------------------------------------------

def waveforms(error_start=0.05, error_tau=1e-6, offset=0.001):
    """vdd ramps over RAMP_END, the outputs follow within 1 us, and the buffer
    error decays from error_start with error_tau after the ramp."""
    time = np.linspace(0, startup.STOP, startup.SAMPLES)
    ramp = np.clip(time / startup.RAMP_END, 0, 1)
    record = {"time": time, "vdd": 1.2 * ramp, "vddio": np.full_like(time, 3.3)}
    for name, final in FINALS.items():
        record[name] = final * (1 - np.exp(-time / 0.2e-6))
    after = np.clip(time - startup.RAMP_END, 0, None)
    record["dum"] = record["vctrl"] + offset + error_start * np.exp(-after / error_tau)
    return record


def write_named(path, record, names, count=None):
    count = len(record["time"]) if count is None else count
    lines = [" ".join(["time"] + [f"v({name})" for name in names])]
    for index in range(count):
        lines.append(" ".join(f"{record[name][index]:.10e}" for name in ("time",) + tuple(names)))
    path.write_text("\n".join(lines) + "\n")


def nodes_record(record):
    nodes = {"time": record["time"], "vdd": record["vdd"], "vddio": record["vddio"],
             "vcn": record["vcn"], "iogate": record["iogate"]}
    nodes["xbias.xopen.iref"] = 0.3 * record["vdd"] / 1.2
    nodes["xpump.gate"] = np.where(np.abs(record["time"] - 2e-6) < 0.1e-6, 1.5, record["vcn"])
    return nodes


def make_folder(folder, record, point=None, keep=1.0):
    count = int(len(record["time"]) * keep)
    write_named(folder / "startup.txt", record, COLUMNS, count)
    point = point or {name: record[name][-1] for name in COLUMNS}
    (folder / "startup_op.txt").write_text(
        " ".join(["vdd"] + [f"v({name})" for name in COLUMNS]) + "\n"
        + " ".join(f"{value:.10e}" for value in [point["vdd"]] + [point[name] for name in COLUMNS]) + "\n")
    nodes = nodes_record(record)
    write_named(folder / "startup_nodes.txt", nodes, [name for name in nodes if name != "time"], count)
    shutil.copy(CASES / "startup_devices.txt", folder / "startup_devices.txt")
    return folder


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_settling_time(tmp_path):
    values = startup.figures(make_folder(tmp_path, waveforms()))
    assert values["settle_us"] == pytest.approx(math.log(0.05 / 2e-3), abs=0.03)
    assert values["offset_mv"] == pytest.approx(1.0, abs=0.01)


def test_slower_error_doubles(tmp_path):
    values = startup.figures(make_folder(tmp_path, waveforms(error_tau=2e-6)))
    assert values["settle_us"] == pytest.approx(2 * math.log(0.05 / 2e-3), abs=0.03)


def test_settling_before_the_ramp_end_is_negative(tmp_path):
    values = startup.figures(make_folder(tmp_path, waveforms(error_start=0.001)))
    assert values["settle_us"] < 0


@pytest.mark.parametrize("first, second", [("vcn", "iload"), ("iload", "vcn")])
def test_latest_output_sets_the_figure(first, second, tmp_path):
    record = waveforms(error_start=0.0)
    for name, settle in ((first, 4e-6), (second, 7e-6)):
        record[name] = record[name] + np.where(record["time"] < settle, 0.05 * FINALS[name], 0)
    values = startup.figures(make_folder(tmp_path, record))
    assert values["settle_us"] == pytest.approx(6.0, abs=0.03)


def test_device_stress(tmp_path):
    values = startup.figures(make_folder(tmp_path, waveforms()))
    assert values["vmax_lv"] == pytest.approx(1.5, abs=1e-6)
    assert values["vmax_hv"] == pytest.approx(3.3, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_stress_takes_the_worst_device_in_both_orders(order):
    time = np.linspace(0, 1e-6, 11)
    nodes = {"time": time, "a": np.full_like(time, 1.1), "b": np.full_like(time, 0.4),
             "c": np.where(time > 0.5e-6, 1.3, 0.2)}
    devices = [("n.m1", "lv", ["a", "b", "0", "0"]), ("n.m2", "lv", ["c", "c", "b", "0"]),
               ("n.m3", "hv", ["a", "a", "0", "0"]), ("n.m4", "hv", ["b", "b", "0", "0"])][::order]
    stress = startup.largest_stress(nodes, devices)
    assert stress["lv"] == pytest.approx(1.3)
    assert stress["hv"] == pytest.approx(1.1)


def test_device_lines_read_from_the_listing():
    devices = startup.read_devices(CASES / "startup_devices.txt")
    assert [kind for _, kind, _ in devices] == ["lv", "lv", "hv"]
    assert devices[1][2] == ["xpump.gate", "vcn", "0", "0"]


def test_named_reader_strips_and_checks(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time v(vdd) time\n0 0 0\n1e-6 1.2 1e-6\n")
    record = read_named(path, 1e-6)
    assert list(record) == ["time", "vdd"]
    path.write_text("time v(vdd) time\n0 0 0\n1e-6 1.2 2e-6\n")
    with pytest.raises(RecordError, match="two different"):
        read_named(path, 1e-6)


# -----------------------------------------------------------------------------
# Records that must fail
# -----------------------------------------------------------------------------

def test_record_cut_at_60_percent(tmp_path):
    make_folder(tmp_path, waveforms(), keep=0.6)
    with pytest.raises(RecordError, match="expected at least 1051|before the stop time"):
        startup.figures(tmp_path)


def test_garbled_record(tmp_path):
    make_folder(tmp_path, waveforms())
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    lines[700] = lines[700][:25] + " #garbled"
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        startup.figures(tmp_path)


def test_missing_record(tmp_path):
    make_folder(tmp_path, waveforms())
    (tmp_path / "startup_nodes.txt").unlink()
    with pytest.raises(RecordError, match="no such record"):
        startup.figures(tmp_path)


def test_never_settles(tmp_path):
    record = waveforms()
    record["vcp"] = record["vcp"] * (1 + 0.02 * np.sin(2 * np.pi * 137e3 * record["time"]))
    make_folder(tmp_path, record)
    with pytest.raises(RecordError, match="not settled"):
        startup.figures(tmp_path)


def test_final_differs_from_operating_point(tmp_path):
    record = waveforms()
    point = {name: record[name][-1] for name in COLUMNS}
    point["vcn"] *= 1.03
    make_folder(tmp_path, record, point=point)
    with pytest.raises(RecordError, match="vcn"):
        startup.figures(tmp_path)


def test_ramp_of_another_length(tmp_path):
    record = waveforms()
    record["vdd"] = 1.2 * np.clip(record["time"] / 10e-6, 0, 1)
    make_folder(tmp_path, record)
    with pytest.raises(RecordError, match="does not ramp"):
        startup.figures(tmp_path)


def test_main_fails_without_figures(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path, waveforms(), keep=0.6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() != 0
    assert "settle_us" not in capsys.readouterr().out


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path, waveforms())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main() == 0
    assert "settle_us = " in capsys.readouterr().out
