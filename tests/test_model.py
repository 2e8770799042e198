# =============================================================================
# test_model.py    model equations and block records with known answers
# =============================================================================

import dataclasses
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.record import RecordError
from model import blocks, datasheet
from model.transfer import Parameters, charge, error_pct, injection, transfer

CASES = Path(__file__).parent / "cases"
PHASES = np.linspace(-2e-9, 2e-9, 11)


def flat(iup=50e-6, idn=50e-6, **changes):
    base = Parameters(window_v=(0.4, 0.6, 0.8), iup_a=(iup,) * 3, idn_a=(idn,) * 3, t_rst_s=500e-12,
                      q_zero_c=0.0, vout_v=0.6, c_p_f=0.0, c_dum_f=3e-12, noise_a=20e-12)
    return dataclasses.replace(base, **changes)


# -----------------------------------------------------------------------------
# Equations
# -----------------------------------------------------------------------------

def test_matched_pump_is_a_line_through_zero():
    charges = transfer(flat(), PHASES)
    assert charges == pytest.approx(50e-6 * PHASES, abs=1e-21)


def test_mismatch_acts_over_the_reset_width():
    model = flat(iup=52e-6, idn=48e-6, q_zero_c=3e-15)
    assert injection(model) == pytest.approx(3e-15 - 4e-6 * 500e-12)
    assert charge(model, 0.0) == pytest.approx(3e-15)
    assert charge(model, 1e-9) - charge(model, 0.0) == pytest.approx(52e-15)
    assert charge(model, 0.0) - charge(model, -1e-9) == pytest.approx(48e-15)


def test_twice_the_current_gives_twice_the_charge():
    single = transfer(flat(q_zero_c=1e-15), PHASES)
    double = transfer(flat(iup=100e-6, idn=100e-6, q_zero_c=2e-15), PHASES)
    assert double == pytest.approx(2 * single, abs=1e-21)


def test_swapped_up_and_down_mirror_the_transfer():
    model = flat(iup=53e-6, idn=47e-6, q_zero_c=2e-15, c_p_f=40e-15)
    swapped = flat(iup=47e-6, idn=53e-6, q_zero_c=-2e-15, c_p_f=40e-15)
    assert transfer(swapped, -PHASES) == pytest.approx(-transfer(model, PHASES), abs=1e-21)


def test_droop_charge_follows_the_coupling():
    plain = charge(flat(), 2e-9)
    coupled = charge(flat(c_p_f=30e-15), 2e-9)
    # dum falls by 50 uA x 2 ns / 3 pF = 33.3 mV while UP is on out
    assert coupled - plain == pytest.approx(-30e-15 * 50e-6 * 2e-9 / 3e-12)


def test_currents_drift_along_the_window():
    model = flat(iup_a=(49e-6, 50e-6, 51e-6))
    assert charge(model, 1e-9, vout=0.8) - charge(model, 0.0, vout=0.8) == pytest.approx(51e-15)
    assert charge(model, 1e-9, vout=0.5) - charge(model, 0.0, vout=0.5) == pytest.approx(49.5e-15)


def test_error_is_taken_against_the_measured_span():
    measured = 50e-6 * PHASES
    predicted = measured + 4e-15
    assert error_pct(PHASES, predicted, measured) == pytest.approx(100 * 4e-15 / 200e-15)


def test_error_of_a_flat_measurement_fails():
    with pytest.raises(ValueError):
        error_pct(PHASES, PHASES * 0, PHASES * 0)


# -----------------------------------------------------------------------------
# Block records
# -----------------------------------------------------------------------------

def write_sources(folder, up, dn):
    levels = blocks.window_levels(1.2)
    (folder / "up.txt").write_text("".join(f"{v:.6g} {i:.6g}\n" for v, i in zip(levels, up)))
    (folder / "dn.txt").write_text("".join(f"{v:.6g} {i:.6g}\n" for v, i in zip(levels, dn)))


def test_sources_read_both_tables(tmp_path):
    write_sources(tmp_path, [50e-6] * 5, [-49e-6] * 5)
    window, iup, idn = blocks.sources(tmp_path, 1.2)
    assert window == pytest.approx(blocks.window_levels(1.2))
    assert iup == pytest.approx((50e-6,) * 5)
    assert idn == pytest.approx((49e-6,) * 5)


def test_missing_source_record_fails(tmp_path):
    write_sources(tmp_path, [50e-6] * 5, [-49e-6] * 5)
    (tmp_path / "dn.txt").unlink()
    with pytest.raises(RecordError):
        blocks.sources(tmp_path, 1.2)


def test_garbled_source_record_fails(tmp_path):
    write_sources(tmp_path, [50e-6] * 5, [-49e-6] * 5)
    shutil.copy(CASES / "garbled.dat", tmp_path / "up.txt")
    with pytest.raises(RecordError):
        blocks.sources(tmp_path, 1.2)


def test_short_source_record_fails(tmp_path):
    write_sources(tmp_path, [50e-6] * 4, [-49e-6] * 5)
    with pytest.raises(RecordError):
        blocks.sources(tmp_path, 1.2)


def test_reversed_source_fails(tmp_path):
    write_sources(tmp_path, [50e-6] * 5, [49e-6] * 5)
    with pytest.raises(RecordError):
        blocks.sources(tmp_path, 1.2)


def test_missing_pulse_record_fails(tmp_path):
    with pytest.raises(RecordError):
        blocks.pulse(tmp_path, 1.2)


def test_garbled_pulse_record_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "pulse.dat")
    with pytest.raises(RecordError):
        blocks.pulse(tmp_path, 1.2)


def test_missing_droop_log_fails(tmp_path):
    (tmp_path / "droop.log").write_text("Note: no ac analysis\n")
    with pytest.raises(RecordError):
        blocks.droop(tmp_path)


def write_pulse(folder, stretch_names=("xdut.xcore.xcp_stretch",), window=0.7e-9, charge=1e-15):
    """A zero-phase record: PFD pulses 0.15 ns wide, the stretch ending window after their rise."""
    time = np.arange(0, blocks.pulse_stop() + 1e-12, 5e-12)
    phase = (time - blocks.FIRST_EDGE) % blocks.PERIOD
    started = (time >= blocks.FIRST_EDGE) & (time < blocks.pulse_stop() - 1e-12)
    ref = 1.2 * (started & (phase < 5e-9))
    pulse = 1.2 * (started & (phase > 0.1e-9) & (phase < 0.25e-9))
    stretch = 1.2 * (started & (phase > 0.2e-9) & (phase < 0.1e-9 + window))
    current = (charge / 1e-9) * (started & (phase > 0.3e-9) & (phase < 1.3e-9))
    columns = {"time": time, "ref": ref, "xdut.xcore.up": pulse, "xdut.xcore.dn": pulse}
    columns.update({name: stretch for name in stretch_names})
    columns["vhold#branch"] = current
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns.values())]
    (folder / "pulse.dat").write_text("\n".join(lines) + "\n")


def test_pulse_window_and_charge_of_a_known_record(tmp_path):
    write_pulse(tmp_path)
    window, q_zero = blocks.pulse(tmp_path, 1.2)
    assert window == pytest.approx(0.7e-9, abs=10e-12)
    assert q_zero == pytest.approx(1e-15, rel=0.02)


def test_pulse_window_follows_the_stretch(tmp_path):
    write_pulse(tmp_path, window=0.35e-9)
    assert blocks.pulse(tmp_path, 1.2)[0] == pytest.approx(0.35e-9, abs=10e-12)


def test_pulse_without_stretch_fails(tmp_path):
    write_pulse(tmp_path, stretch_names=())
    with pytest.raises(RecordError):
        blocks.pulse(tmp_path, 1.2)


def test_pulse_with_two_stretch_columns_fails(tmp_path):
    write_pulse(tmp_path, stretch_names=("xdut.xcore.xcp.stretch", "xdut.xcore.xcp_stretch"))
    with pytest.raises(RecordError):
        blocks.pulse(tmp_path, 1.2)


def test_coupling_counts_only_dum_to_out_in_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core ref div out dum vdd vss\n"
                       "C1 dum out 10f\nC2 out dum 0.02p\nC3 dum vss 50f\n.ends core\n"
                       ".subckt buf out dum\nC4 dum out 1p\n.ends buf\n")
    assert blocks.coupling(netlist) == pytest.approx(30e-15)


# -----------------------------------------------------------------------------
# Datasheet readers
# -----------------------------------------------------------------------------

def write_post(run, bench, corner, text):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_printed_figures_by_corner(tmp_path):
    write_post(tmp_path, "lock", "tt", "phase_error_ps = 13.6\nripple_mv = 0.1375\nspur_dbc = -83.25\n")
    write_post(tmp_path, "lock", "slow", "ripple_mv = 0.2\nspur_dbc = -80\n")
    write_post(tmp_path, "inl", "fast", "inl_pct = 0.29\nswitch_peak_ua = 340\n")
    found = datasheet.read_printed(tmp_path, ["lock.ripple_mv", "lock.spur_dbc", "inl.switch_peak_ua"])
    assert found["lock.ripple_mv"] == {"tt": pytest.approx(0.1375), "slow": pytest.approx(0.2)}
    assert found["lock.spur_dbc"]["tt"] == pytest.approx(-83.25)
    assert found["inl.switch_peak_ua"] == {"fast": pytest.approx(340)}


def test_printed_figure_that_is_no_number_fails(tmp_path):
    write_post(tmp_path, "lock", "tt", "ripple_mv = nan-garbage\n")
    with pytest.raises(SystemExit):
        datasheet.read_printed(tmp_path, ["lock.ripple_mv"])


def test_failed_post_gives_no_figure(tmp_path):
    write_post(tmp_path, "inl", "tt", "inl: record ends at 6e-07 s, before the stop time 9.75e-07 s\n")
    assert not datasheet.read_printed(tmp_path, ["inl.switch_peak_ua"])["inl.switch_peak_ua"]


def test_switching_table_gives_a_dash_for_a_missing_corner(tmp_path):
    write_post(tmp_path, "lock", "tt", "ripple_mv = 0.1375\nspur_dbc = -83.25\n")
    write_post(tmp_path, "inl", "tt", "switch_peak_ua = 207.1\n")
    write_post(tmp_path, "inl", "fast", "switch_peak_ua = 340.4\n")
    lines = datasheet.switching_table(tmp_path, {"lock", "inl"})
    assert any(line.startswith("lock.spur_dbc") and "-83.2" in line and " - " in line for line in lines)
    assert any(line.startswith("inl.switch_peak_ua") and "207" in line and "340" in line for line in lines)


def test_switching_table_of_a_run_without_the_figures_fails(tmp_path):
    write_post(tmp_path, "lock", "tt", "phase_error_ps = 13.6\n")
    with pytest.raises(SystemExit):
        datasheet.switching_table(tmp_path, {"lock", "inl"})


def test_datasheet_meanings_name_rows_of_the_limits():
    names = {row["name"] for row in datasheet.read_rows()}
    assert set(datasheet.MEANINGS) <= names


def test_open_item_named_under_the_table_is_on_the_list():
    keys = {line.split()[0] for line in (datasheet.ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    named = re.findall(r"open item (\w+)", " ".join(datasheet.WIDE_FLAT))
    assert named and set(named) <= keys
