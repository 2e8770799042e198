# =============================================================================
# test_measure.py    charge, line fit and detection on known records
# =============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

import synth
from measure import charge_zero, clocked, drive, freq, inl, lock, samples, wide
from measure.charge import inl_pct, integrate, steps
from measure.record import RecordError, read_wrdata
from measure.sequence import DRIVE, INL, WIDE, ZERO

CASES = Path(__file__).parent / "cases"

# INL of Q = a phi + b |phi| over the 41 points, in % of FS, at a = 50 uA, b = 2 uA:
# the residual peaks at zero phase at b times the mean |phi| (1.0244 ns)
KINK_INL_PCT = 100 * 2e-6 * (2 * 21e-9 / 41) / (50e-6 * 4e-9)


def run_main(module, folder, monkeypatch, capsys, **environment):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    code = module.main()
    output = capsys.readouterr().out
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return code, values


# -----------------------------------------------------------------------------
# Integration and line
# -----------------------------------------------------------------------------

def test_integrate_rectangle():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time >= 2e-9) & (time <= 4e-9), 50e-6, 0.0)
    assert integrate(time, current, 0, 10e-9) == pytest.approx(100e-15, rel=1e-2)
    assert integrate(time, current, 3e-9, 10e-9) == pytest.approx(50e-15, rel=2e-2)


def test_integrate_outside_record_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(RecordError):
        integrate(time, np.zeros(11), -1e-9, 5e-9)


def test_inl_of_kink_has_known_value():
    phase = np.array([(-20 + j) * 100e-12 for j in range(41)])
    charge = 50e-6 * phase + 2e-6 * np.abs(phase)
    assert inl_pct(phase, charge) == pytest.approx(KINK_INL_PCT, rel=1e-6)
    assert inl_pct(phase, 2 * charge) == pytest.approx(KINK_INL_PCT, rel=1e-6)
    assert inl_pct(phase, 50e-6 * phase) < 1e-9


def test_steps_keep_sign_and_scale():
    phase = np.array([0.0, 100e-12, 200e-12])
    assert steps(phase, [0.0, 5e-15, 10e-15]) == pytest.approx([50e-6, 50e-6])
    assert steps(phase, [0.0, -5e-15, -10e-15]) == pytest.approx([-50e-6, -50e-6])


# -----------------------------------------------------------------------------
# inl
# -----------------------------------------------------------------------------

def inl_figures(i_up, i_dn, **options):
    return inl.figures(synth.sequence_record(INL, i_up, i_dn, **options))


def test_inl_linear_pump():
    values = inl_figures(50e-6, 50e-6)
    assert values["inl_pct"] < 0.05
    assert values["step_min_ua"] == pytest.approx(50, abs=0.2)
    assert values["step_max_ua"] == pytest.approx(50, abs=0.2)
    assert values["charge_zero_fc"] == pytest.approx(0, abs=0.1)


def test_inl_scales_with_current():
    values = inl_figures(25e-6, 25e-6)
    assert values["step_min_ua"] == pytest.approx(25, abs=0.2)
    assert values["step_max_ua"] == pytest.approx(25, abs=0.2)


def test_inl_up_and_down_not_swapped():
    # UP stronger: steps above zero are 52 uA, below 48 uA, net charge at zero positive
    values = inl_figures(52e-6, 48e-6)
    assert values["step_above_zero_ua"] == pytest.approx(52, abs=0.2)
    assert values["step_below_zero_ua"] == pytest.approx(48, abs=0.2)
    assert values["charge_zero_fc"] == pytest.approx(4e-6 * 0.3e-9 * 1e15, abs=0.1)
    assert values["inl_pct"] == pytest.approx(KINK_INL_PCT, abs=0.05)


@pytest.mark.parametrize("i_up, i_dn", [(52e-6, 48e-6), (48e-6, 52e-6)])
def test_inl_worst_steps_in_both_orders(i_up, i_dn):
    values = inl_figures(i_up, i_dn)
    assert values["step_min_ua"] == pytest.approx(48, abs=0.2)
    assert values["step_max_ua"] == pytest.approx(52, abs=0.2)


def test_inl_reversed_current_gives_negative_gain():
    values = inl_figures(-50e-6, -50e-6)
    assert values["step_max_ua"] == pytest.approx(-50, abs=0.2)


def test_inl_uses_rising_edges():
    # a 30 % divided clock moves every falling edge by 2 ns
    values = inl_figures(50e-6, 50e-6, div_duty=0.3)
    assert values["step_min_ua"] == pytest.approx(50, abs=0.2)


def test_inl_rejects_a_lost_edge():
    record = synth.sequence_record(INL, 50e-6, 50e-6)
    hole = (record["time"] > 300e-9) & (record["time"] < 310e-9)
    record["div"][hole] = 0
    with pytest.raises(RecordError):
        inl.figures(record)


def test_inl_main_prints_figures(tmp_path, monkeypatch, capsys):
    record = synth.sequence_record(INL, 50e-6, 50e-6)
    synth.write_wrdata(tmp_path / "inl.dat", record, clocked.COLUMNS)
    code, values = run_main(inl, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert values["step_min_ua"] == pytest.approx(50, abs=0.2)
    assert values["switch_peak_ua"] < 1


@pytest.mark.parametrize("module, sequence", [(inl, INL), (wide, WIDE), (drive, DRIVE), (charge_zero, ZERO)])
def test_clocked_main_fails_on_truncated_record(module, sequence, tmp_path, monkeypatch, capsys):
    record = synth.sequence_record(sequence, 50e-6, 50e-6)
    synth.write_wrdata(tmp_path / f"{sequence.name}.dat", record, clocked.COLUMNS, keep=0.6)
    code, values = run_main(module, tmp_path, monkeypatch, capsys)
    assert code != 0 and not values


@pytest.mark.parametrize("module, name", [(inl, "inl"), (wide, "wide"), (drive, "drive"),
                                          (charge_zero, "charge_zero")])
def test_clocked_main_fails_on_garbled_record(module, name, tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "garbled.dat", tmp_path / f"{name}.dat")
    code, values = run_main(module, tmp_path, monkeypatch, capsys)
    assert code != 0 and not values


def test_inl_main_fails_without_record(tmp_path, monkeypatch, capsys):
    code, values = run_main(inl, tmp_path, monkeypatch, capsys)
    assert code != 0 and not values


def zero_cycle_edge():
    cycle = next(cycle for cycle, phase in INL.measured if phase == 0)
    return INL.first_edge + cycle * INL.period


def test_inl_switch_peak_of_known_spikes():
    # the measured cycle runs from 4.85 ns before its edge to 5.15 ns after it
    edge = zero_cycle_edge()
    record = synth.sequence_record(INL, 50e-6, 50e-6)
    for offset, height in [(0.2e-9, 300e-6), (0.6e-9, -340e-6), (-5.1e-9, 700e-6), (5.4e-9, -700e-6)]:
        record = synth.spike(record, "iout", edge + offset, height)
    values = inl.figures(record)
    assert values["switch_peak_ua"] == pytest.approx(340, rel=1e-3)
    assert values["charge_zero_fc"] == pytest.approx(0.5 * (300 - 340) * 1e-6 * 100e-12 * 1e15, abs=0.1)


def test_inl_switch_peak_of_unequal_sources():
    # both sources on together through the reset, so only the difference flows
    values = inl_figures(52e-6, 48e-6)
    assert values["switch_peak_ua"] == pytest.approx(4, rel=1e-3)


def test_inl_switch_peak_fails_on_a_thinned_cycle():
    edge = zero_cycle_edge()
    record = synth.spike(synth.sequence_record(INL, 50e-6, 50e-6), "iout", edge + 0.2e-9, 300e-6)
    with pytest.raises(RecordError):
        inl.figures(synth.thin(record, edge + 1e-9, edge + 2e-9))


# -----------------------------------------------------------------------------
# wide
# -----------------------------------------------------------------------------

def test_wide_ideal_pump():
    values = wide.figures(synth.sequence_record(WIDE, 50e-6, 50e-6))
    assert values["sign_errors"] == 0
    assert values["step_min_fc"] == pytest.approx(25, abs=0.5)
    assert values["charge_max_fc"] == pytest.approx(450, abs=1)
    assert values["charge_min_fc"] == pytest.approx(-450, abs=1)


def test_wide_counts_wrong_signs():
    # a reversed pump is wrong at all 20 signed points and falls most over 1 ns
    values = wide.figures(synth.sequence_record(WIDE, -50e-6, -50e-6))
    assert values["sign_errors"] == 20
    assert values["step_min_fc"] == pytest.approx(-50, abs=0.5)


@pytest.mark.parametrize("i_up, i_dn, smallest", [(50e-6, 20e-6, 10), (20e-6, 50e-6, 10)])
def test_wide_smallest_step_in_both_orders(i_up, i_dn, smallest):
    values = wide.figures(synth.sequence_record(WIDE, i_up, i_dn))
    assert values["step_min_fc"] == pytest.approx(smallest, abs=0.5)


def test_wide_reads_8p5_ns_from_both_sides():
    grouped = wide.readings(synth.sequence_record(WIDE, 50e-6, 50e-6))
    assert len(grouped[8.5e-9]) == 2 and len(grouped[-8.5e-9]) == 2
    assert len(grouped[9e-9]) == 1 and len(grouped[0.0]) == 1


@pytest.mark.parametrize("from_below, from_above", [(425e-15, 410e-15), (410e-15, 425e-15)])
def test_wide_step_takes_each_reading_of_a_point(from_below, from_above):
    # the lower reading at 8.5 ns sets the step below it, the higher the step above
    grouped = {8e-9: [400e-15], 8.5e-9: [from_below, from_above], 9e-9: [415e-15]}
    assert wide.smallest_step(grouped) == pytest.approx(-10e-15)
    grouped[9e-9] = [440e-15]
    assert wide.smallest_step(grouped) == pytest.approx(10e-15)


# -----------------------------------------------------------------------------
# drive
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("i_up, i_dn", [(50e-6, 40e-6), (40e-6, 50e-6)])
def test_drive_separates_up_and_down(i_up, i_dn):
    values = drive.figures(synth.sequence_record(DRIVE, i_up, i_dn, ))
    assert values["up_ua"] == pytest.approx(i_up * 1e6, abs=0.2)
    assert values["dn_ua"] == pytest.approx(i_dn * 1e6, abs=0.2)


# -----------------------------------------------------------------------------
# charge_zero
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("i_up, i_dn", [(52e-6, 48e-6), (48e-6, 52e-6)])
def test_charge_zero_of_unequal_sources(i_up, i_dn):
    # both sources on through the 0.3 ns reset, so the difference is left
    values = charge_zero.figures(synth.sequence_record(ZERO, i_up, i_dn))
    assert values["charge_zero_fc"] == pytest.approx((i_up - i_dn) * 0.3e-9 * 1e15, abs=0.02)
    assert values["settle_fc"] == pytest.approx(0, abs=0.01)


def test_charge_zero_measures_the_last_cycle():
    # a spike of 2 fC in the last cycle and of 6 fC five cycles before it
    record = synth.sequence_record(ZERO, 50e-6, 50e-6)
    last, earlier = (ZERO.first_edge + cycle * ZERO.period for cycle, _ in reversed(ZERO.measured))
    record = synth.spike(record, "iout", last + 1e-9, 40e-6)
    record = synth.spike(record, "iout", earlier + 1e-9, 120e-6)
    values = charge_zero.figures(record)
    assert values["charge_zero_fc"] == pytest.approx(2, abs=0.02)
    assert values["settle_fc"] == pytest.approx(-4, abs=0.02)


def test_charge_zero_main_prints_figures(tmp_path, monkeypatch, capsys):
    record = synth.sequence_record(ZERO, 52e-6, 48e-6)
    synth.write_wrdata(tmp_path / "charge_zero.dat", record, clocked.COLUMNS)
    code, values = run_main(charge_zero, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert values["charge_zero_fc"] == pytest.approx(1.2, abs=0.02)


# -----------------------------------------------------------------------------
# freq
# -----------------------------------------------------------------------------

def frequency_record(fref, ratio, i_up, i_dn):
    """Ideal tri-state PFD driven by two free-running clocks."""
    stop = freq.stop_time(fref)
    ref_edges = np.arange(freq.FIRST_EDGE, stop, 1 / fref)
    div_edges = np.arange(freq.FIRST_EDGE + 0.2 / fref, stop, 1 / (ratio * fref))
    events = sorted([(t, "ref") for t in ref_edges] + [(t, "div") for t in div_edges])
    up_start = dn_start = None
    pulses = []
    for time, which in events:
        if which == "ref" and up_start is None:
            up_start = time
        if which == "div" and dn_start is None:
            dn_start = time
        if up_start is not None and dn_start is not None:
            end = time + 0.3e-9
            pulses.append((up_start, dn_start, end))
            up_start = dn_start = None
    corners = [p[0] for p in pulses] + [p[1] for p in pulses] + [p[2] for p in pulses]
    corners += list(ref_edges) + list(div_edges)
    corners += [t + 0.5 / fref for t in ref_edges] + [t + 0.5 / (ratio * fref) for t in div_edges]
    time = synth.grid(stop, corners)
    current = np.zeros_like(time)
    for up, down, end in pulses:
        current += i_up * synth.pulse(time, up, end) - i_dn * synth.pulse(time, down, end)
    return {"time": time,
            "ref": synth.clock(time, ref_edges, [0.5 / fref] * len(ref_edges)),
            "div": synth.clock(time, div_edges, [0.5 / (ratio * fref)] * len(div_edges)),
            "iout": current}


@pytest.mark.parametrize("ratio", [0.8, 1.2])
def test_freq_ideal_detector_corrects(ratio):
    values = freq.figures(frequency_record(100e6, ratio, 50e-6, 50e-6), 100e6, ratio)
    assert 40 < values["detect_pct"] < 70


@pytest.mark.parametrize("ratio", [0.8, 1.2])
def test_freq_reversed_pump_is_negative(ratio):
    values = freq.figures(frequency_record(100e6, ratio, -50e-6, -50e-6), 100e6, ratio)
    assert values["detect_pct"] < -40


def test_freq_scales_with_current():
    full = freq.figures(frequency_record(100e6, 0.8, 50e-6, 50e-6), 100e6, 0.8)
    half = freq.figures(frequency_record(100e6, 0.8, 25e-6, 25e-6), 100e6, 0.8)
    assert half["detect_pct"] == pytest.approx(full["detect_pct"] / 2, rel=0.02)


def test_freq_rejects_wrong_ratio():
    with pytest.raises(RecordError):
        freq.figures(frequency_record(100e6, 1.2, 50e-6, 50e-6), 100e6, 0.8)


def test_freq_main_fails_on_truncated_record(tmp_path, monkeypatch, capsys):
    record = frequency_record(100e6, 0.8, 50e-6, 50e-6)
    synth.write_wrdata(tmp_path / "freq.dat", record, ("ref", "div", "iout"), keep=0.6)
    code, values = run_main(freq, tmp_path, monkeypatch, capsys, SIGNOFF_FREF=100e6, SIGNOFF_RATIO=0.8)
    assert code != 0 and not values


def test_freq_main_fails_on_garbled_record(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "garbled.dat", tmp_path / "freq.dat")
    code, values = run_main(freq, tmp_path, monkeypatch, capsys, SIGNOFF_FREF=100e6, SIGNOFF_RATIO=0.8)
    assert code != 0 and not values


def test_freq_main_prints_figures(tmp_path, monkeypatch, capsys):
    record = frequency_record(200e6, 1.2, 50e-6, 50e-6)
    synth.write_wrdata(tmp_path / "freq.dat", record, ("ref", "div", "iout"))
    code, values = run_main(freq, tmp_path, monkeypatch, capsys, SIGNOFF_FREF=200e6, SIGNOFF_RATIO=1.2)
    assert code == 0 and values["detect_pct"] > 40


# -----------------------------------------------------------------------------
# lock
# -----------------------------------------------------------------------------

def tone(amplitude, frequency, phase=0.0):
    return lambda time: amplitude * np.cos(2 * np.pi * frequency * time + phase)


def lock_record(errors, ripple=tone(1e-3, 1 / lock.PERIOD)):
    """Locked clocks whose divided edges sit errors[k] after each reference edge."""
    ref_edges = lock.FIRST_EDGE + lock.PERIOD * np.arange(lock.CYCLES)
    div_edges = ref_edges + np.asarray(errors)
    time = synth.grid(lock.stop_time(), list(ref_edges) + list(div_edges)
                      + list(ref_edges + lock.PERIOD / 2) + list(div_edges + lock.PERIOD / 2))
    half = [lock.PERIOD / 2] * lock.CYCLES
    return {"time": time, "ref": synth.clock(time, ref_edges, half),
            "div": synth.clock(time, div_edges, half), "vctrl": 0.6 + ripple(time)}


LOCKED = np.full(lock.CYCLES, 10e-12)


@pytest.mark.parametrize("where", [-lock.LAST, -1])
def test_lock_worst_of_last_cycles_in_both_orders(where):
    errors = np.full(lock.CYCLES, 10e-12)
    errors[:lock.CYCLES // 2] = 2e-9
    errors[where] = -35e-12
    values = lock.figures(lock_record(errors))
    assert values["phase_error_ps"] == pytest.approx(35, abs=1)


def test_lock_ignores_errors_before_the_last_cycles():
    errors = np.full(lock.CYCLES, 10e-12)
    errors[-lock.LAST - 1] = 3e-9
    assert lock.figures(lock_record(errors))["phase_error_ps"] == pytest.approx(10, abs=1)


def test_lock_ripple_and_spur_of_a_known_tone():
    # 1.5 mV at fref, beside a larger second harmonic and a tone at fref/2
    fref = 1 / lock.PERIOD
    parts = [tone(1.5e-3, fref, 0.7), tone(3e-3, 2 * fref, 0.2), tone(2e-3, fref / 2, 1.1)]
    values = lock.figures(lock_record(LOCKED, lambda time: sum(part(time) for part in parts)))
    assert values["ripple_mv"] == pytest.approx(1.5, rel=2e-3)
    assert values["spur_dbc"] == pytest.approx(20 * np.log10(100e6 * 1.5e-3 / (2 * fref)), abs=0.02)
    assert values["spur_dbc"] == pytest.approx(-62.50, abs=0.02)


def test_lock_ripple_of_the_last_cycles_only():
    fref = 1 / lock.PERIOD
    settle = lock.FIRST_EDGE + (lock.CYCLES - lock.LAST) * lock.PERIOD

    def ripple(time):
        return np.where(time < settle, 5e-3, 1e-3) * np.cos(2 * np.pi * fref * time)

    values = lock.figures(lock_record(LOCKED, ripple))
    assert values["ripple_mv"] == pytest.approx(1, rel=2e-3)


def test_lock_component_of_a_constant_on_uneven_steps_is_nil():
    time = np.sort(np.random.default_rng(1).uniform(0, 100e-9, 3000))
    time = np.concatenate(([0], time, [100e-9]))
    assert lock.component(time, np.full_like(time, 0.6), 0, 100e-9, 1e8) < 1e-12
    assert lock.component(time, np.cos(2e8 * np.pi * time), 0, 100e-9, 1e8) == pytest.approx(1, rel=1e-3)


def test_lock_component_needs_whole_cycles():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(RecordError):
        lock.component(time, np.zeros_like(time), 0, 95e-9, 1e8)


def test_lock_ripple_fails_on_a_thinned_record():
    record = lock_record(LOCKED)
    start = lock.stop_time() - 5 * lock.PERIOD
    with pytest.raises(RecordError):
        lock.figures(synth.thin(record, start, start + 1e-9))


def test_lock_main_prints_figures(tmp_path, monkeypatch, capsys):
    record = lock_record(LOCKED, tone(2e-3, 1 / lock.PERIOD, 0.3))
    synth.write_wrdata(tmp_path / "lock.dat", record, ("ref", "div", "vctrl"))
    code, values = run_main(lock, tmp_path, monkeypatch, capsys)
    assert code == 0
    assert values["ripple_mv"] == pytest.approx(2, rel=2e-3)
    assert values["spur_dbc"] == pytest.approx(-60.0, abs=0.02)


def test_lock_main_fails_on_truncated_record(tmp_path, monkeypatch, capsys):
    record = lock_record(LOCKED)
    synth.write_wrdata(tmp_path / "lock.dat", record, ("ref", "div", "vctrl"), keep=0.6)
    code, values = run_main(lock, tmp_path, monkeypatch, capsys)
    assert code != 0 and not values


def test_lock_main_fails_on_garbled_record(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "garbled.dat", tmp_path / "lock.dat")
    code, values = run_main(lock, tmp_path, monkeypatch, capsys)
    assert code != 0 and not values


def test_reader_rejects_short_and_backward_records(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text("0 0\n1e-9 1\n2e-9 1\n")
    with pytest.raises(RecordError):
        read_wrdata(path, ("v",), 3e-9, min_points=2)
    path.write_text("0 0\n2e-9 1\n1e-9 1\n3e-9 0\n")
    with pytest.raises(RecordError):
        read_wrdata(path, ("v",), 3e-9, min_points=2)


# -----------------------------------------------------------------------------
# samples
# -----------------------------------------------------------------------------

def write_samples(folder, values, corner="tt"):
    (folder / corner).mkdir()
    (folder / corner / "post.log").write_text("charge_zero_fc = 99\n")
    for number, value in enumerate(values, 1):
        (folder / f"{corner}_sample_{number}").mkdir()
        (folder / f"{corner}_sample_{number}" / "post.log").write_text(
            f"charge_zero_fc = {value}\nsettle_fc = 0.01\n")


def test_samples_mean_sigma_and_extremes(tmp_path):
    values = [-0.5, 0.1, 0.4, 0.8, -0.3, 0.2, 0.0, 0.6, -0.1, 0.3, 0.5]
    write_samples(tmp_path, values)
    numbers, found = samples.collect(tmp_path, "tt", len(values), ["charge_zero_fc"])
    assert numbers == list(range(1, 12))
    text = samples.report(numbers, found)
    assert f"charge_zero_fc.mean = {np.mean(values):.5g}" in text
    assert f"charge_zero_fc.sigma = {np.std(values, ddof=1):.5g}" in text
    assert "charge_zero_fc.min = -0.5" in text and "charge_zero_fc.max = 0.8" in text


def test_samples_fail_on_a_missing_sample(tmp_path):
    write_samples(tmp_path, [0.1, 0.2, 0.3])
    (tmp_path / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(RecordError):
        samples.collect(tmp_path, "tt", 3, ["charge_zero_fc"])
    with pytest.raises(RecordError):
        samples.collect(tmp_path, "tt", 4, ["charge_zero_fc"])


def test_samples_fail_on_a_garbled_figure(tmp_path):
    write_samples(tmp_path, [0.1, "nan-garbage", 0.3])
    with pytest.raises(RecordError):
        samples.collect(tmp_path, "tt", 3, ["charge_zero_fc"])


def test_samples_fail_on_a_failed_post(tmp_path):
    write_samples(tmp_path, [0.1, 0.2, 0.3])
    (tmp_path / "tt_sample_3" / "post.log").write_text("charge_zero: record ends early\n")
    with pytest.raises(RecordError):
        samples.collect(tmp_path, "tt", 3, ["charge_zero_fc"])
