# drumcp

drumcp is the phase-frequency detector and charge pump of a microcontroller's
system PLL on IHP SG13G2. A TSPC phase-frequency detector with its reset
inside the latches steers a cascoded 50 uA current-steering pump with a
two-bit trim. Each pump source is steered by switched cascodes either to the
output or to a dummy branch, and a two-stage buffer holds the dummy branch at
the output voltage, so the sources see one drain voltage in both states. A
cascode bias mirror fed 10 uA sets the pump and buffer currents, and an rppd
and cap_cmim loop filter with a VCO input load closes the output. The main
figure is phase-to-charge linearity over +-2 ns at every corner.

Every block is a hand-written ngspice subcircuit of sg13_lv and sg13_hv
transistors and kit passives, sized from gm/ID and delay tables that
`sizing/` sweeps from the kit's models.

```
              +---------------------------- drumcp -----------------------------+
 ref --50R----+->+-----+ up  +-------------------+ out                           |
 div --50R----+->| pfd |---->| cp                |-----+---------+--------------+--> vctrl
              |  |TSPC |---->| trim, mirrors,    |     |         |              |   (VCO, 0.5 pF)
              |  +-----+ dn  | cascoded sources, |     |  +------+---+          |
              |      core    | switched cascodes | dum |  |    lf    |          |
              |              +-------------------+<-+  |  | R, C1, C2|          |
              |                ^ ibp  ^ vcn vcp     |  |  +----------+          |
 iref 10uA ---+->+------+------+------+             |  +-> inp +-----+         |
 trim0,trim1 -+  | bias |--ibuf, iload------------->|--------->| buf |-> out --+ dum
              |  +------+                           +-- inn <--+-----+         |
              +---------------------------------------------------------------+
```

## 1 Results

The table below gives every row of the limits with its figure at each
corner, from `signoff run signoff/drumcp.toml` on the commit that holds this
table (the run that CI makes). Every figure comes from the schematic with the
kit's junction areas and estimated wire loads, none from an extracted layout,
because the core is not drawn yet. The table was typed out by
`python3 doc/results_table.py` from that run's values. A range gives the
least and the greatest figure over the row's conditions (fref and ratio,
window, ramp_io) or its mismatch samples.

| Row | Figure | Limit | Unit | tt | slow | fast | From |
|---|---|---|---|---|---|---|---|
| inl | inl.inl_pct | <= 2 | %FS | 0.3535 | 0.2768 | 0.4166 | schematic |
| step_min | inl.step_min_ua | >= 45 | uA | 48.93 | 45.93 | 51.73 | schematic |
| step_max | inl.step_max_ua | <= 55 | uA | 54.77 | 52.66 | 57.77 | schematic |
| mismatch_window | mismatch.window_pct | <= 2 | % | 1.03 | 0.4965 | 1.468 | schematic |
| mismatch_random | mismatch.mid_pct | >= -5 and <= 5 | % | -2.014 to 3.252 (mean +- 3 sigma, 40 samples) |  |  | schematic |
| wide_sign | wide.sign_errors | <= 0 | points | 0 | 1 | 0 | schematic |
| wide_monotonic | wide.step_min_fc | >= 0 | fC | 50.02 | -451.3 | 51.99 | schematic |
| frequency | freq.detect_pct | >= 25 | % | 47.06 to 67.11 | 29.23 to 65.09 | 49.33 to 70.26 | schematic |
| buffer_pm | buffer.pm_deg | >= 55 | deg | 64.33 to 65.09 | 66.21 to 66.83 | 62.23 to 63.13 | schematic |
| startup | startup.settle_us | <= 5 | us | 0 to 0 | 0 to 0 | 0 to 0 | schematic |
| power | power.total_uw | <= 500 | uW | 460.9 |  |  | schematic |
| function_typical | lock.phase_error_ps | <= 50 | ps | 4.104 |  |  | schematic |
| function_corners | lock.phase_error_ps | <= 50 | ps | 4.104 | 82.55 | 1.851 | schematic |
| model | model.error_pct | <= 3 | %FS | no value | no value |  | no value |
| noise (stretch) | noise.out_pa | <= 5 | pA/rtHz | 22.95 | 21.67 | 24.1 | schematic |
| drive_up | drive.up_ua | >= 45 and <= 55 | uA | 51.5 | 49.01 | 54.18 | schematic |
| drive_dn | drive.dn_ua | >= 45 and <= 55 | uA | 50.22 | 49.46 | 52.63 | schematic |

That run ends in SIGNOFF OPEN. The whole circuit locks at typical with a
phase error of 4.1 ps (function_typical). The rows missed are step_max at
fast, wide_sign and wide_monotonic at slow (one lost edge at -9 ns), and
function_corners at slow (a static phase error of 82.5 ps from +4 fC of
charge at zero phase). The rows drive_up and drive_dn are the project's own.
They hold the UP and DN currents at 200 MHz, with the clocks running and the
cascode lines loaded by the drivers, to the limits of the steps. The noise
row is a stretch goal, estimated from .noise.

The model, the drawn and extracted core, the datasheet and the planted faults
are not built yet. They and every row that is not met are listed, with their
reasons, in `signoff/pending`, which CI prints.

## 2 Blocks

The blocks are listed below with their files and ports, in order.

| Block | File | Ports | Function |
|---|---|---|---|
| pfd | cells/pfd.spice | ref div up dn vdd vss | Two TSPC flip-flops with D tied high, each reset inside its first stage by a three-device stack; only rising edges are delayed, by an rppd and cap_cmim ramp into an NMOS threshold trip |
| cp | cells/cp.spice | up dn out dum ibp vcn vcp trim0 trim1 vdd vss | Trim mirror, matched NMOS and PMOS sources, switched cascodes to out and dum, make-before-break drivers |
| core | cells/core.spice | ref div out dum ibp vcn vcp trim0 trim1 vdd vss | pfd and cp, the drawn part (layout/core.py) |
| bias | cells/bias.spice | iref ibp vcn vcp ibuf iload vdd vddio vss | Reference diode and cascoded unit sinks, vcn and vcp lines each held by an hv error amplifier driving one output device, buffer currents |
| buf | cells/buf.spice | inp inn out ibuf iload vdd vddio vss | Two-stage Miller buffer at unity gain, hv input stage on vddio, 120 uA output stage on vdd, 3 pF on out |
| lf | cells/lf.spice | vctrl vss | 8 kohm rppd in series with 20 pF, 2 pF across |
| drumcp | cells/drumcp.spice | ref div trim0 trim1 iref vctrl vdd vddio vss | The whole circuit |

The trim sets the pump current at the default trim 01 and in steps of 12.5 %.

| trim1 trim0 | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| Icp (uA) | 43.75 | 50 | 56.25 | 62.5 |

The core is drawn by `layout/core.py`, one gdstk script that reads the
device lines of the pfd, cp and core netlists, takes each device from the
kit's PCells through the klayout module, and places the pump's sources as a
common-centroid array with dummies beside their cascodes. The rest of the
core is drawn as two halves mirrored about one axis (UP and reference side,
DN and divided-clock side), in rows with their own ties, and each net runs
on one straight Metal3 track of its channel. Its picture is `doc/core.png`.

![drawn core](doc/core.png)

## 3 Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with NumPy and pytest, and `signoff`, the sign-off tool installed on
every machine of the project. `signoff` runs every bench at the typical, slow
and fast corners and holds each figure to the specification's limits. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item
that failed is listed in `signoff/pending`.

| Command | Does |
|---|---|
| `make sim` | runs the whole circuit's lock bench at typical and prints its figures |
| `make layout` | draws the core into build/layout/core.gds and doc/core.png, and measures its tie distance and wide-line spacing with `layout/rules.py` |
| `make lvs-kit` | runs the kit's own KLayout LVS on the drawn core against a flat reference written from the netlists |
| `make test` | builds the sizing tables and the bench stimulus, runs the tests and the kit's LVS, draws the core, and runs the whole of `signoff run` on each configuration in `signoff/` |
| `make inl-tight` | reruns inl at typical with reltol 1e-5 and a 1 ps maximum step beside the CI settings, and writes both runs' steps and CPU time to build/tight/report.txt |
| `make mismatch-300` | runs the mismatch bench with 300 samples at typical |
| `make -j2 crossings` | runs each block's shortest bench at the crossings of the ranges (configuration `crossings/drumcp.toml`) and prints their table |

CI runs `.ci/run`, which installs its packages, runs `make test` and prints
the analysis time of every bench (`python3 doc/cpu_table.py`) and
`signoff/pending`. `signoff/drumcp.toml` holds every row of the
specification, of kind models, and simulates the drawn core extracted
wherever a bench holds it. `signoff/core.toml`, of kind analog, checks the
drawn core alone: the kit's KLayout DRC, LVS, extraction, one gain row from
a short bench, and two planted faults.

## 4 Repository

| Folder | Holds |
|---|---|
| cells | one SPICE subcircuit a block, and the top |
| layout | the core's drawing script, its flat LVS reference, and the tie-distance and spacing measurement |
| sizing | sweeps of the kit's models into gm/ID and delay tables (written to build/sizing) |
| benches | one ngspice deck a bench, and the generator of the clock stimulus |
| measure | charge extraction, line fit, steps, detection, lock and start-up figures |
| signoff | the sign-off configurations, the locked limits and the pending list |
| crossings | the configuration of the crossings of the ranges, run outside CI |
| doc | design review, design failures, crossings, and the scripts that type out their tables |
| tests | pytest of the measurement code and the rule measurement, with their own inputs in tests/cases and the planted faults in tests/faults |

## 5 Long runs

`make inl-tight` reruns the inl bench at typical twice: once with the CI
settings (reltol 1e-4, gear, 50 ps largest step) and once with reltol 1e-5
and a 1 ps largest step. The table below holds its earlier runs, on the
schematic of the earlier circuit (before the present phase detector, pump
and bias).

| Run | Time points | Analysis time (s) | inl_pct | step_min_ua | step_max_ua |
|---|---|---|---|---|---|
| CI settings | 86 423 | 485 (8 cores shared) | 0.354 | 48.93 | 54.77 |
| reltol 1e-5, 1 ps, maxord 2, reference as PULSE | stopped at 554.975 ns | 1508 to the stop | no value | no value | no value |
| the same, both clocks as PWL from the same times | stopped at 554.975 ns | about 1400 to the stop | no value | no value | no value |
| the same with itl4=100 | stopped at 554.975 ns | not recorded | no value | no value | no value |

Every tight run stops with "timestep too small" at 554.975 ns, where both
clocks start an edge together at zero phase, with a step below the
resolution of a time near 555 ns (design failures, section 4.7). The proof
of the step figures against tight settings is therefore still open and is
listed in `signoff/pending`.

`make mismatch-300` ran the mismatch bench with 300 samples at typical
once, on the schematic of the pump before its present trim mirror and
steering (commit 74ae171): mismatch_window 1.076 % (limit 2), and
mismatch_random from -3.193 to +3.958 % as mean +- 3 sigma of the 300
samples (limit +-5), with the up/down difference from 0.62 to 4.93 % over
the window across samples. It has not been repeated on the present pump.

## 6 Documents

The design review table is in `doc/design_review.rst`, each design failure
met on the way, with its cause and fix, is in `doc/failures.rst`, and the
runs at the crossings of the ranges are in `doc/crossings.rst`.
