# =============================================================================
# transfer.py    net charge a cycle against phase, and output noise
# =============================================================================

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Parameters:
    window_v: tuple      # output levels of the current tables (V)
    iup_a: tuple         # UP current at each level (A)
    idn_a: tuple         # DN current at each level (A)
    t_rst_s: float       # overlap window, the reset stretched in the pump (s)
    q_zero_c: float      # net charge a cycle at zero phase, from the pulse run (C)
    vout_v: float        # output level of that run (V)
    c_p_f: float         # capacitance between the steering nodes and dum (F)
    c_dum_f: float       # capacitance that holds dum over a pulse (F)
    noise_a: float       # output current noise, one source on (A/rtHz)


# -----------------------------------------------------------------------------
# Currents along the output window
# -----------------------------------------------------------------------------

def currents(parameters, vout):
    """UP and DN current at an output level, linear between table levels.

    The drift between levels is that of the sources' output resistance.
    """
    iup = float(np.interp(vout, parameters.window_v, parameters.iup_a))
    idn = float(np.interp(vout, parameters.window_v, parameters.idn_a))
    return iup, idn


def mismatch_pct(parameters):
    iup = np.asarray(parameters.iup_a)
    idn = np.asarray(parameters.idn_a)
    return 200 * (iup - idn) / (iup + idn)


# -----------------------------------------------------------------------------
# Charge
# -----------------------------------------------------------------------------

def droop(parameters, phase, vout):
    """Change of dum over a pulse, while the longer pulse's source is on out.

    An UP pulse takes the UP current away from dum, so dum falls; a DN pulse
    takes the DN sink away, so dum rises.
    """
    iup, idn = currents(parameters, vout)
    current = iup if phase > 0 else idn
    return -current * phase / parameters.c_dum_f


def injection(parameters):
    """Charge of switching: the zero-phase charge less the overlap term."""
    iup, idn = currents(parameters, parameters.vout_v)
    return parameters.q_zero_c - (iup - idn) * parameters.t_rst_s


def charge(parameters, phase, vout=None):
    """Q(phi) = Iup (max(phi, 0) + t_rst) - Idn (max(-phi, 0) + t_rst) + Qinj + Cp dVdum(phi)."""
    vout = parameters.vout_v if vout is None else vout
    iup, idn = currents(parameters, vout)
    return (iup * (max(phase, 0.0) + parameters.t_rst_s)
            - idn * (max(-phase, 0.0) + parameters.t_rst_s)
            + injection(parameters)
            + parameters.c_p_f * droop(parameters, phase, vout))


def transfer(parameters, phases, vout=None):
    return np.array([charge(parameters, phase, vout) for phase in phases])


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def error_pct(phases, predicted, measured):
    """Largest model error in % of the measured line's span over the phases."""
    phases = np.asarray(phases, dtype=float)
    measured = np.asarray(measured, dtype=float)
    slope = np.polyfit(phases, measured, 1)[0]
    span = abs(slope) * (phases.max() - phases.min())
    if span == 0:
        raise ValueError("the measured transfer has no span")
    return float(100 * np.max(np.abs(np.asarray(predicted) - measured)) / span)
