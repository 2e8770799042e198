# =============================================================================
# blocks.py    block runs that give the model its parameters
# =============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.charge import cycle_charge
from measure.record import RecordError, numbers, read_named, read_wrdata, rising_edges

ROOT = Path(__file__).resolve().parent.parent
LEVELS = 5
PULSE_CYCLES = 24
PERIOD = 10e-9
FIRST_EDGE = 5e-9
DROOP_HZ = 250e6
NOISE_HZ = 1e6


# -----------------------------------------------------------------------------
# Running a deck
# -----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RecordError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def preamble(title, env, extra=()):
    lines = [f"* {title}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'benches' / 'frame.spice'}"]
    # The pump's schematic comes in only where the netlist lacks it.
    defined = Path(env["SIGNOFF_NETLIST"]).read_text().lower()
    lines += [f".include {ROOT / path}" for path in extra
              if not (path == "cells/cp.spice" and ".subckt cp " in defined)]
    return lines


def run_deck(name, text, folder):
    """Run one deck in its own folder; any ngspice error fails the block."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses", log, re.M):
        raise RecordError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return folder


def static_pump(steering):
    """Pump with its bias and buffer, held steering and default trim."""
    return [
        "Vvdd     vdd    0  {vdd}",
        "Vvddio   vddio  0  {vddio}",
        "Xiref    iref   vdd  reference",
        "Xbias    iref ibp vcn vcp iogate iload vdd vddio 0  bias",
        "Xbuf     out dum dum iogate iload vdd vddio 0         buf",
        "Xpump    up dn up dn out dum ibp vcn vcp trim0 trim1 vdd 0  cp",
        *steering,
        "Vtrim0   trim0  0  {vdd}",
        "Vtrim1   trim1  0  0",
    ]


def clocked_circuit(stimulus):
    """Whole circuit with its output held at vdd/2, clocked by the given sources."""
    return stimulus + [
        "Vhold    vctrl  0  {vdd/2}",
        "Xframe   ref_source div_source ref div iref trim0 trim1 vctrl vdd vddio  clocked",
        "Xdut     ref div trim0 trim1 iref vctrl vdd vddio 0  drumcp",
        "* the model is held to 3 % of full scale, so the default charge tolerance serves",
        ".option chgtol=1e-14",
        ".ic v(xdut.xcore.up) = 0 v(xdut.xcore.dn) = 0 v(xdut.xcore.up_drive) = 0 v(xdut.xcore.dn_drive) = 0",
        "+    v(xdut.xcore.up_overlap) = 0 v(xdut.xcore.dn_overlap) = 0",
    ]


# -----------------------------------------------------------------------------
# Sources: UP and DN current over the output window
# -----------------------------------------------------------------------------

def window_levels(vdd):
    return list(np.linspace(0.4, vdd - 0.4, LEVELS))


def sources_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    levels = window_levels(vdd)
    step = levels[1] - levels[0]
    lines = preamble("model block: UP and DN current over the output window", env, ["cells/cp.spice"])
    lines += static_pump(["Vup      up_level  0  {vdd}", "Vdn      dn_level  0  0",
                          "Rup      up_level  up  1k", "Rdn      dn_level  dn  1k"])
    lines += [
        "Vout     out    0  {vdd/2}",
        ".control",
        "set wr_singlescale",
        f"dc vout {levels[0]:.6g} {levels[-1] + step / 10:.6g} {step:.6g}",
        "wrdata up.txt i(vout)",
        "alter vup dc = 0",
        f"alter vdn dc = {vdd}",
        f"dc vout {levels[0]:.6g} {levels[-1] + step / 10:.6g} {step:.6g}",
        "wrdata dn.txt i(vout)",
        "rusage time",
        ".endc",
    ]
    return "\n".join(lines)


def read_table(path, columns=2):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    return numbers(path, enumerate(path.read_text().splitlines(), 1), columns, 1)


def sources(folder, vdd):
    """Output levels and the UP and DN currents there (positive)."""
    up = read_table(Path(folder) / "up.txt")
    dn = read_table(Path(folder) / "dn.txt")
    if len(up) != LEVELS or len(dn) != LEVELS:
        raise RecordError(f"{folder}: {len(up)} and {len(dn)} levels, expected {LEVELS}")
    if not np.allclose(up[:, 0], window_levels(vdd), atol=1e-6):
        raise RecordError(f"{folder}: levels {up[:, 0]} are not the window's")
    # UP drives current into the held output, so it leaves vout's positive terminal
    iup = up[:, 1]
    idn = -dn[:, 1]
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise RecordError(f"{folder}: a source current is not positive")
    return tuple(up[:, 0]), tuple(iup), tuple(idn)


# -----------------------------------------------------------------------------
# Pulse: overlap window and the charge at zero phase
# -----------------------------------------------------------------------------

def pulse_stop():
    return FIRST_EDGE + PULSE_CYCLES * PERIOD


def pulse_deck(env):
    lines = preamble("model block: overlap window and charge at zero phase", env, ["cells/drumcp.spice"])
    lines += clocked_circuit([
        f"Vref_source  ref_source 0  PULSE(0 {{vdd}} {FIRST_EDGE - 25e-12:.6g} 50p 50p 4.95n {PERIOD:.6g})",
        f"Vdiv_source  div_source 0  PULSE(0 {{vdd}} {FIRST_EDGE - 25e-12:.6g} 50p 50p 4.95n {PERIOD:.6g})",
    ])
    # The stretch is xcp.stretch on the pump's schematic and xcp_stretch in
    # the extracted core; only the name that exists is kept.
    lines += [
        ".control",
        "save v(ref) v(xdut.xcore.up) v(xdut.xcore.dn) v(xdut.xcore.xcp.stretch) v(xdut.xcore.xcp_stretch) i(vhold)",
        f"tran 20p {pulse_stop():.6g}",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata pulse.dat all",
        "rusage time",
        ".endc",
    ]
    return "\n".join(lines)


def column(record, *endings):
    """The one column whose name ends with one of the endings."""
    names = [name for name in record if name.endswith(endings)]
    if len(names) != 1:
        raise RecordError(f"{len(names)} columns named like {endings[0]}, expected one")
    return record[names[0]]


def pulse(folder, vdd):
    """Overlap window and the charge of the last cycle at zero phase.

    The window runs from the rise of the PFD outputs to the fall of the
    pump's stretch, the time for which both sources are steered to the
    output, averaged over the last two cycles.
    """
    record = read_named(Path(folder) / "pulse.dat", pulse_stop(), min_points=100)
    time = record["time"]
    record["iout"] = column(record, "vhold#branch", "i(vhold)")
    ref_edges = rising_edges(time, record["ref"])
    if len(ref_edges) != PULSE_CYCLES:
        raise RecordError(f"{folder}: {len(ref_edges)} reference edges, expected {PULSE_CYCLES}")
    up = rising_edges(time, column(record, ".up"), vdd / 2)
    dn = rising_edges(time, column(record, ".dn"), vdd / 2)
    stretch = column(record, "xcp.stretch", "xcp_stretch")
    ends = rising_edges(time, -stretch, -vdd / 2)
    if len(up) < PULSE_CYCLES - 1 or len(dn) < PULSE_CYCLES - 1 or len(ends) < PULSE_CYCLES - 1:
        raise RecordError(f"{folder}: {len(up)} UP, {len(dn)} DN and {len(ends)} stretch pulses, "
                          f"expected one each cycle")
    starts = 0.5 * (up[-2:] + dn[-2:])
    following = [ends[ends > start] for start in starts]
    if any(len(after) == 0 for after in following):
        raise RecordError(f"{folder}: the stretch does not end after the last pulses")
    t_rst = float(np.mean([after[0] - start for after, start in zip(following, starts)]))
    edge = ref_edges[-2]
    q_zero = cycle_charge(record, "iout", edge, edge, PERIOD, t_rst)
    return t_rst, q_zero


# -----------------------------------------------------------------------------
# Droop: capacitance that holds dum, and the core's dum-to-out coupling
# -----------------------------------------------------------------------------

def droop_deck(env):
    lines = preamble("model block: capacitance of dum within a pulse", env, ["cells/cp.spice"])
    lines += static_pump(["Rup      up  0  1k", "Rdn      dn  0  1k"])
    lines += [
        "Vout     out    0  {vdd/2}",
        "Iprobe   0      dum  dc 0 ac 1",
        ".control",
        f"ac lin 1 {DROOP_HZ:.6g} {DROOP_HZ:.6g}",
        "let magnitude = abs(v(dum))",
        "echo \"impedance = $&magnitude\"",
        "rusage time",
        ".endc",
    ]
    return "\n".join(lines)


def droop(folder):
    log = (Path(folder) / "droop.log").read_text()
    found = re.findall(r"^impedance = (\S+)", log, re.M)
    if len(found) != 1:
        raise RecordError(f"{folder}: no impedance of dum in the log")
    impedance = float(found[0])
    if not math.isfinite(impedance) or impedance <= 0:
        raise RecordError(f"{folder}: impedance {impedance}")
    return 1 / (2 * math.pi * DROOP_HZ * impedance)


def coupling(netlist):
    """Capacitance from dum to out inside core, from the netlist's capacitors.

    A schematic core holds no capacitors, so this is zero there.
    """
    total, inside = 0.0, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Cc" and {words[1], words[2]} == {"dum", "out"}:
            total += spice_number(words[3])
    return total


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise RecordError(f"capacitance {text!r} is not a number")
    suffix = match.group(2).lower()
    return float(match.group(1)) * scale.get(suffix[:1], 1.0)


# -----------------------------------------------------------------------------
# Noise: output current noise with UP on
# -----------------------------------------------------------------------------

def noise_deck(env):
    lines = preamble("model block: output current noise with UP on", env, ["cells/cp.spice"])
    lines += static_pump(["Vup      up_level  0  dc {vdd} ac 1", "Rup      up_level  up  1k",
                          "Rdn      dn  0  1k"])
    lines += [
        "Vmid     middle 0  {vdd/2}",
        "Rsense   out middle 1 noisy=0",
        ".control",
        "set wr_singlescale",
        "noise v(out, middle) vup dec 5 1e4 1e8",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "rusage time",
        ".endc",
    ]
    return "\n".join(lines)


def noise(folder):
    """Output noise spectrum (Hz, A/rtHz); 1 ohm sense, so V reads as A."""
    table = read_table(Path(folder) / "noise.txt")
    if table[0, 0] > NOISE_HZ or table[-1, 0] < NOISE_HZ:
        raise RecordError(f"{folder}: the spectrum does not hold {NOISE_HZ:g} Hz")
    return table[:, 0], table[:, 1]
