# =============================================================================
# check.py    model bench: block runs, prediction and the transistors
# =============================================================================

import json
import sys
from pathlib import Path

import numpy as np

from measure import clocked
from measure.record import RecordError
from measure.sequence import MODEL
from model import blocks
from model.transfer import Parameters, error_pct, injection, mismatch_pct, transfer

RESULT = "model.json"


# -----------------------------------------------------------------------------
# Parameters from the block runs
# -----------------------------------------------------------------------------

def parameters(env):
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    found = blocks.run_deck("sources", blocks.sources_deck(env), folder)
    window, iup, idn = blocks.sources(found, vdd)

    found = blocks.run_deck("pulse", blocks.pulse_deck(env), folder)
    t_rst, q_zero = blocks.pulse(found, vdd)

    found = blocks.run_deck("droop", blocks.droop_deck(env), folder)
    c_dum = blocks.droop(found)
    c_p = blocks.coupling(env["SIGNOFF_NETLIST"])

    found = blocks.run_deck("noise", blocks.noise_deck(env), folder)
    frequency, density = blocks.noise(found)
    noise = float(np.interp(blocks.NOISE_HZ, frequency, density))

    model = Parameters(window_v=window, iup_a=iup, idn_a=idn, t_rst_s=t_rst, q_zero_c=q_zero,
                       vout_v=vdd / 2, c_p_f=c_p, c_dum_f=c_dum, noise_a=noise)
    return model, (frequency, density)


# -----------------------------------------------------------------------------
# Transistors at the model's points
# -----------------------------------------------------------------------------

def transistor_deck(env):
    lines = blocks.preamble("model reference: the transistors at 11 points over +-2 ns", env,
                            ["cells/drumcp.spice", "benches/stimulus.spice"])
    lines += blocks.clocked_circuit(["Xclocks  ref_source div_source 0  model_clocks"])
    lines += [
        ".control",
        "save v(ref) v(div) i(vhold)",
        f"tran 50p {MODEL.stop:.6g}",
        "wrdata transistors.dat v(ref) v(div) i(vhold)",
        "rusage time",
        ".endc",
    ]
    return "\n".join(lines)


def transistors(env):
    found = blocks.run_deck("transistors", transistor_deck(env), env["SIGNOFF_DIR"])
    points = clocked.measured_charges(clocked.read(found / "transistors.dat", MODEL), MODEL)
    return np.array([point[0] for point in points]), np.array([point[1] for point in points])


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def figures(model, phases, measured):
    predicted = transfer(model, phases)
    return predicted, {
        "error_pct": error_pct(phases, predicted, measured),
        "iup_ua": float(np.interp(model.vout_v, model.window_v, model.iup_a)) * 1e6,
        "idn_ua": float(np.interp(model.vout_v, model.window_v, model.idn_a)) * 1e6,
        "window_pct": float(np.max(np.abs(mismatch_pct(model)))),
        "t_rst_ps": model.t_rst_s * 1e12,
        "q_zero_fc": model.q_zero_c * 1e15,
        "q_inj_fc": injection(model) * 1e15,
        "c_dum_pf": model.c_dum_f * 1e12,
        "c_p_ff": model.c_p_f * 1e15,
        "noise_pa": model.noise_a * 1e12,
    }


def main():
    try:
        env = blocks.environment()
        model, spectrum = parameters(env)
        phases, measured = transistors(env)
        predicted, values = figures(model, phases, measured)
    except (RecordError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    record = {
        "parameters": {name: getattr(model, name) for name in model.__dataclass_fields__},
        "phase_s": phases.tolist(),
        "model_c": predicted.tolist(),
        "transistors_c": measured.tolist(),
        "noise_hz": spectrum[0].tolist(),
        "noise_a": spectrum[1].tolist(),
        "figures": values,
    }
    (Path(env["SIGNOFF_DIR"]) / RESULT).write_text(json.dumps(record, indent=1))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
