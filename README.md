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
 trim0,trim1 -+  | bias |--iogate, iload----------->|--------->| buf |-> out --+ dum
              |  +------+                           +-- inn <--+-----+         |
              +---------------------------------------------------------------+
```

## 1 Results

The table below gives every row of the limits with its figure at each
corner, from `signoff run signoff/drumcp.toml` in the CI run of commit
79173c2 (`.ci/run` on a clean clone with an empty HOME), whose circuits,
benches and model this commit leaves unchanged. The detector resets
through a two-device stack with no delay, the pump stretches the overlap
once for both steering chains and cuts the stretch for the lagging chain
when the other side's next pulse starts during it, and the buffer's output
stage is class AB (section 2). The benches that hold the core (inl, wide,
blind, freq, power, lock, drive) simulate the drawn core extracted
(capacitance only) with the other blocks on their schematics; the static
benches (mismatch, buffer, startup, regulator, noise) hold the pump's
schematic. The model row compares the model with the transistors, the
drawn core extracted. The table was typed out by `python3
doc/results_table.py` from that run's values. A range gives the least and
the greatest figure over the row's conditions (fref and ratio, window,
ramp_io) or its mismatch samples.

| Row | Figure | Limit | Unit | tt | slow | fast | From |
|---|---|---|---|---|---|---|---|
| inl | inl.inl_pct | <= 2 | %FS | 0.197 | 0.1982 | 0.2369 | extracted core, schematic rest |
| step_min | inl.step_min_ua | >= 45 | uA | 50.18 | 46.78 | 51.71 | extracted core, schematic rest |
| step_max | inl.step_max_ua | <= 55 | uA | 52.6 | 52.61 | 54.57 | extracted core, schematic rest |
| mismatch_window | mismatch.window_pct | <= 2 | % | 1.115 | 0.5825 | 1.511 | schematic |
| mismatch_random | mismatch.mid_pct | >= -5 and <= 5 | % | -2.337 to 2.988 (mean +- 3 sigma, 40 samples) |  |  | schematic |
| wide_sign | wide.sign_errors | <= 0 | points | 0 | 0 | 0 | extracted core, schematic rest |
| wide_monotonic | wide.step_min_fc | >= 0 | fC | 3.438 | 3.367 | 8.758 | extracted core, schematic rest |
| frequency | freq.detect_pct | >= 25 | % | 46.77 to 67.5 | 45.95 to 66.39 | 48.19 to 69.35 | extracted core, schematic rest |
| buffer_pm | buffer.pm_deg | >= 55 | deg | 74.45 to 74.51 | 74.93 to 75.16 | 73.95 to 73.96 | schematic |
| startup | startup.settle_us | <= 5 | us | 1.08 to 2.12 | 0.9 to 1.7 | 1.34 to 2.46 | schematic |
| power | power.total_uw | <= 500 | uW | 479 |  |  | extracted core, schematic rest |
| function_typical | lock.phase_error_ps | <= 50 | ps | 9.709 |  |  | extracted core, schematic rest |
| function_corners | lock.phase_error_ps | <= 50 | ps | 9.709 | 10.01 | 6.99 | extracted core, schematic rest |
| model | model.error_pct | <= 3 | %FS | 0.6389 | 0.6598 |  | model against extracted core |
| noise (stretch) | noise.out_pa | <= 5 | pA/rtHz | 21.89 | 20.82 | 22.61 | schematic |
| drive_up | drive.up_ua | >= 45 and <= 55 | uA | 51.65 | 50.8 | 53.22 | extracted core, schematic rest |
| drive_dn | drive.dn_ua | >= 45 and <= 55 | uA | 50.89 | 50.13 | 52.31 | extracted core, schematic rest |
| vcn_pm | regulator.vcn_pm_deg | >= 55 | deg | 68.41 | 73.39 | 67.37 | schematic |
| vcp_pm | regulator.vcp_pm_deg | >= 55 | deg | 76.78 | 77.55 | 76.98 | schematic |
| blind_zone | blind.blind_ns | <= 0.7 | ns | 0.4257 | 0.661 | 0.3002 | extracted core, schematic rest |
| charge_zero | inl.charge_zero_fc | >= -1 and <= 1 | fC | -0.01676 | 0.2621 | -0.1127 | extracted core, schematic rest |

Every row is met at every corner, and the run ended in SIGNOFF PASS. The
whole circuit locks at every corner within the 50 ps of the
function_corners row. The lock figures, here and in the datasheet, section
4, are taken over cycles 25 to 45 of the lock bench, while the phase still
settles by a few ps. The detector is ready again within 0.67 ns of the
later edge, and the power at tt is 479.0 uW. The wide sweep keeps its sign
and order at its points, 1 ns apart within +-7 ns and 0.5 ns apart from 8
to 9 ns on each side, where each side is walked out to 9 ns and back to
8.5 ns. Between those points walks in 0.1 ns steps outside the project
(decks of their own on commit f912580, drawn core extracted) find the
charge flat or falling over a few tenths of a nanosecond of each side,
between 8.2 and 8.9 ns, at tt, slow, fast and slow_hot_low, with falls of
up to 0.63 fC between neighbouring points (design failures, section 9.7).
The rows with the least margin are the largest step at fast, the smallest
step at slow and the blind zone at slow (section 5 and design failures,
sections 7.12 and 9.6). The items of `signoff/pending` are outside the
sign-off rows: the flat charge between the wide bench's points, the tight
inl run, the noise stretch row, the charge at zero phase over mismatch and
the CI's simulation time. The rows drive_up, drive_dn, vcn_pm, vcp_pm,
blind_zone and charge_zero are the project's own. The noise row is a
stretch goal, estimated from .noise.

The buffer and regulator benches measure each steering state on its own
and print none for a state that is not steered as asked or has no unity-gain
crossing, which fails the row. The buffer's worst state is DN on at trim
01 at the low end of the output window at every corner, and at the high
end DN on at trim 01 at tt and UP on at trim 11 at slow and fast.

Two more figures of the whole circuit are printed without a limit: the
ripple of vctrl at the reference frequency with the reference spur
estimated from it, and the largest output current at zero phase. The
datasheet, section 4, gives both from the same run.

The same run passes the planted fault of `signoff/drumcp.toml`: the DN out
cascode drawn at 0.13 um in place of 0.25 um (a patch in tests/faults),
which the mismatch_window row catches. The fault moves the model's DN
current at tt from 50.91 to 47.55 uA and its mismatch over the window from
1.08 to 10.38 % (`signoff sim signoff/drumcp.toml model --corner tt` with
the patch applied, on commit 9346c89).

The datasheet, `doc/datasheet.rst` with its plots, is written by the model
(`make datasheet`, which runs `python3 -m model.datasheet`) from that run,
with the trim gains of `make trim` (section 5).

The drawn core alone is judged by `signoff run signoff/core.toml`, which in
the same CI run passes the kit's KLayout DRC with no error, an LVS match,
the extraction, its gain row below and both planted faults (a via left out
of stubs whose track lies below them, caught by LVS, and a trim switch
gated from the wrong net, caught by the gain row), and ends in SIGNOFF
PASS. The core's area is 31 896 um2 (its core.area_um2 figure, 80.0 by
398.8 um), and its extraction holds 1057 fF of wiring capacitance in all,
against 29 440 um2 (the drawn GDS's bounding box) and 977 fF (`signoff run
signoff/core.toml --only pex`) on commit f14fec1, before the cut gates and
the wider steering inverters. The project's
`layout/rules.py`, run by `make layout`, measures its largest distance from
N+ to a substrate tie as 18.4 um (LU.b, at most 20 um) and finds no
wide-line spacing violation. The kit's own KLayout LVS (`make lvs-kit`)
matches too.

| Row | Figure | Limit | Unit | tt | slow | fast | From |
|---|---|---|---|---|---|---|---|
| gain | core.gain_ua | >= 45 and <= 55 | uA | 51.21 | 50.2 | 52.83 | extracted |

The benches were also run at the eight crossings of the supply,
temperature and passive ranges outside CI (configuration
`crossings/drumcp.toml`, crossings document, section 2). On the present
circuit every bench of `make crossings` is met at all eight. The blind
bench reads 0.28 to 0.67 ns, the wide bench keeps its sign and order with
2.91 to 15.36 fC as smallest step, and the inl bench reads steps from
46.71 to 54.42 uA and the charge at zero phase from -0.732 to +0.724 fC.

The 85 CPU-minutes of simulation that would leave room for the modes and
the drawn macro are not met. In the CI run of commit 79173c2, on an 8-core
machine that ran nothing else, ngspice's own analysis times sum to 100.5
minutes (`python3 doc/cpu_table.py`), 0.5 over the 100 that a 2-core
machine allows, and this is on the pending list. The table below gives
each bench's share in that run.

| Bench | Runs | Analysis minutes |
|---|---|---|
| inl | 3 | 32.1 |
| wide | 3 | 16.5 |
| freq | 18 | 14.5 |
| drive | 3 | 8.3 |
| lock | 3 | 7.4 |
| mismatch | 43 | 7.2 |
| model | 10 | 4.9 |
| blind | 3 | 3.1 |
| core (configuration of the drawn core) | 3 | 2.0 |
| faults (both configurations) | 6 | 2.2 |
| every other bench | 19 | 2.2 |
| total | 114 | 100.5 |

The lock, wide, freq and model decks run with the simulator's default
charge tolerance, and the lock bench starts 0.2 % off and reads the last
20 of 45 cycles. The drive bench holds vcn and vcp under the drivers'
mean load for its first 15 cycles (design failures, section 4.8). The
whole CI run took about 18 minutes on 8 cores.

## 2 Blocks

The blocks are listed below with their files and ports, in order.

| Block | File | Ports | Function |
|---|---|---|---|
| pfd | cells/pfd.spice | ref div up dn up_drive dn_drive up_overlap dn_overlap vdd vss | Two TSPC flip-flops with D tied high, each reset inside its first stage by a two-device stack with no delay, and inverters of their own on the second stages for the pump's steering and overlap inputs |
| cp | cells/cp.spice | up dn up_overlap dn_overlap out dum ibp vcn vcp trim0 trim1 vdd vss | Trim mirror, matched NMOS and PMOS sources, switched cascodes to out and dum, make-before-break drivers, and one overlap stretch (rppd ramp into a PMOS trip) ORed into both steering chains, cut for the lagging chain by a NAND of the other side's overlap input and the stretch two stages late |
| core | cells/core.spice | ref div out dum ibp vcn vcp trim0 trim1 vdd vss | pfd and cp, the drawn part (layout/core.py) |
| bias | cells/bias.spice | iref ibp vcn vcp iogate iload vdd vddio vss | Reference diode and cascoded unit sinks, vcn and vcp lines each held by an hv error amplifier driving one output device, the buffer's tail gate line and load current |
| buf | cells/buf.spice | inp inn out iogate iload vdd vddio vss | Two-stage Miller buffer at unity gain, 2.5 uA hv input stage on vddio, output stage on vdd whose push device carries what a 1:8 copy of the pull device leaves of iload (about 28 uA each at idle), 3 pF on out |
| lf | cells/lf.spice | vctrl vss | 8 kohm rppd in series with 20 pF, 2 pF across |
| drumcp | cells/drumcp.spice | ref div trim0 trim1 iref vctrl vdd vddio vss | The whole circuit |

The trim sets the pump current at the default trim 01 and in steps of 12.5 %.

| trim1 trim0 | 00 | 01 | 10 | 11 |
|---|---|---|---|---|
| Icp (uA) | 43.75 | 50 | 56.25 | 62.5 |

The core is drawn by `layout/core.py`, one gdstk script that reads the
device lines of the pfd, cp and core netlists, takes each device from the
kit's PCells through the klayout module, and places the pump's sources as a
common-centroid array with dummies beside their cascodes. The trim mirror's
eight input units and ten branch units stand in one common-centroid row of
the DN half, beyond the NMOS source, with a dummy at each end and their
cascodes in a row beside it. The input units and the trim1 pair lie in
mirror pairs about the row's centre, and the lone trim0 unit and one fixed
unit take the two middle places, so the branch units at trim 01 and 11
share the input units' centroid. The rest of the core is drawn as two
halves mirrored about one axis (UP and reference side, DN and
divided-clock side), in rows with their own ties. In the logic each
NMOS stands under the PMOS of its gate, the columns are ordered for the
shortest nets, and the DN side takes the image of the UP order. Sources on
a supply drop to the row's tie in Metal1, and every other net runs on one
straight Metal3 track of its channel, which it shares with nets that lie
clear of it. Nets that leave their level are joined by Metal2 spines on the
left, the switching nets nearest the rows.

The script also writes the picture below, `doc/core.png`, from the drawn
GDS (`make layout`). The core is turned a quarter so that its halves run
across the page, UP on the left, in the colours of the kit's KLayout layer
properties, with each group of levels named above it.

![drawn core](doc/core.png)

## 3 Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with NumPy, pytest, klayout, gdstk and matplotlib, and `signoff`,
the sign-off tool installed on every machine of the project. `make packages`
installs the Python packages with pip. `signoff` runs every bench at the
typical, slow and fast corners and holds each figure to the specification's
limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every item that failed is listed in `signoff/pending`.

The make targets are listed below. `make sim` and `make test` first install
the packages and build the inputs that they need, so each runs alone on a
fresh clone.

| Command | Does |
|---|---|
| `make packages` | installs the Python packages that the project imports (numpy, pytest, klayout, gdstk, matplotlib) with pip |
| `make sim` | installs the packages, writes the bench stimulus, draws the core as `make layout` does, and runs the whole circuit's lock bench at typical with the drawn core extracted and prints its figures |
| `make layout` | draws the core into build/layout/core.gds and doc/core.png, and measures its tie distance and wide-line spacing with `layout/rules.py` |
| `make lvs-kit` | runs the kit's own KLayout LVS on the drawn core against a flat reference written from the netlists |
| `make test` | installs the packages, builds the sizing tables and the bench stimulus, runs the tests, draws the core, runs the kit's LVS and the whole of `signoff run` on each configuration in `signoff/`, and writes the datasheet into build/datasheet |
| `make inl-tight` | reruns inl at typical with reltol 1e-5 and a 1 ps maximum step beside the CI settings, and writes both runs' steps and CPU time to build/tight/report.txt |
| `make mismatch-300` | runs the mismatch bench with 300 samples at typical |
| `make -j2 crossings` | runs each block's shortest bench and the inl bench at the crossings of the ranges (configuration `crossings/drumcp.toml`) and prints their table |
| `make model-wide` | runs the model bench and the wide bench at every corner and compares the model's transfer over +-9 ns with the transistors (build/sweeps/model-wide.md) |
| `make trim` | runs the gain of the whole circuit at all four trim codes at every corner (configuration `sweeps/drumcp.toml`) |
| `make power-split` | runs the power bench at typical with one supply source for each block and rail (configuration `sweeps/drumcp.toml`) |
| `make charge-zero-mc` | runs the charge at zero phase over 40 mismatch samples at typical, two at a time (configuration `sweeps/drumcp.toml`), and writes each sample's figure with their mean and sigma to build/sweeps/charge_zero_mc.txt |
| `make datasheet` | writes doc/datasheet.rst and its plots from the last `signoff run signoff/drumcp.toml` and the `make trim` logs |

CI runs `.ci/run`, which installs make, git and patch with apt and the
Python packages with `make packages`, runs `make test` and prints
the analysis time of every bench (`python3 doc/cpu_table.py`) and
`signoff/pending`. `signoff/drumcp.toml` holds every row of the
specification, of kind models, and simulates the drawn core extracted
wherever a bench holds it. `signoff/core.toml`, of kind analog, checks the
drawn core alone: the kit's KLayout DRC, LVS, extraction, one gain row from
a short bench, and two planted faults. `make test` ends by writing the
datasheet from that run into build/datasheet.

## 4 Repository

| Folder | Holds |
|---|---|
| cells | one SPICE subcircuit a block, and the top |
| layout | the core's drawing script, its flat LVS reference, and the tie-distance and spacing measurement |
| sizing | sweeps of the kit's models into gm/ID and delay tables (written to build/sizing) |
| benches | one ngspice deck a bench, and the generator of the clock stimulus |
| measure | charge extraction, line fit, steps, detection, lock, ripple and start-up figures, and statistics over mismatch samples |
| model | the model of the transfer and noise, its command bench, the wide comparison and the datasheet generator |
| signoff | the sign-off configurations, the locked limits and the pending list |
| crossings | the configuration of the crossings of the ranges, run outside CI |
| sweeps | the configuration of the trim sweep, the block power bench and the charge at zero phase over mismatch, run outside CI |
| doc | datasheet (generated) and its plots, design review, design failures, crossings, and the scripts that type out their tables |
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

`make charge-zero-mc` ran the charge at zero phase over 40 mismatch
samples at typical on commit f912580, with the drawn core extracted and the
other blocks on their schematics, every transistor drawn from the kit's
mismatch models (seeds 1 to 40). Its bench holds the whole circuit at zero
phase for 25 cycles of 100 MHz with the output at vdd/2, and measures the
last cycle. The samples give a mean of -0.050 fC and a sigma of 0.821 fC,
from -1.524 fC (seed 14) to +1.812 fC (seed 27), and 10 of the 40 lie
outside the 1 fC of the charge_zero row, which is met without mismatch
only. This is on the pending list. Over the last five cycles the charge
still moved by 0.019 fC on average and by 0.043 fC at most. On commit
ccee085 the same bench lengthened to 80 cycles, without mismatch, settled
at -0.497 fC, 0.022 fC below its 25th cycle, so 25 cycles leave an error
far under the spread. The run took 97 CPU-minutes, 145 s a sample, two at
a time beside other simulations.

The blind bench holds each side 1.5 ns short of a whole period and times
the earlier clock's flip-flop from the later edge until its output has
fallen and its first stage is back within 10 % of vdd. Its row,
blind_zone, holds the figure to 0.7 ns at every corner (section 1). The
detector resets through a two-device stack with no delay, and the pump
stretches the overlap once for both steering chains, so both out windows
end on one edge. The detector of commit 2b900b0, which delayed its reset
by an rppd ramp, read 0.764 ns at tt and 1.058 ns at slow_hot_low. At the
eight crossings the blind bench reads 0.28 to 0.67 ns, the longest at
slow_hot_low (crossings document, section 2). The pump window at zero
phase, from the fall of d1 to its rise, was 1.28 ns at slow_hot_low in an
exploratory run of the drawn core before the cut gates, above the 1 ns
that drumcp architecture, section 8.1, asks for, because the steps next to
zero at slow need the longer stretch (design failures, sections 7.10 to
7.12). Near a whole period of phase the stretch runs into the leading
side's next pulse, whose windows then merge, and a NAND of that pulse and
the stretch two stages late cuts the stretch for the lagging chain, so
the lagging window shortens as the phase grows (design failures, section
9). Where the stretch ends close to the next edge the cut does not yet act
and the charge is flat or falls by up to 0.63 fC (section 1).

`make mismatch-300` ran the mismatch bench with 300 samples at typical on
commit 7257b0a (pump on its schematic): mismatch_window 1.115 % (limit 2),
and mismatch_random from -2.267 to +2.993 % as mean +- 3 sigma of the 300
samples (limit +-5), a sigma of 0.88 %. Over the samples the window figure
ran from 0.66 to 3.94 %, and the DN source's margin above Vdsat at the low
end of the window from -8.1 to 43.5 mV, the UP source's from 7.2 to
50.2 mV. The pump of commit 9e0251d, with one leg unit and one PMOS diode
unit, gave -3.253 to +4.030 % (design failures, section 2.14).

`make model-wide` ran the model bench and the wide bench at tt, slow and
fast on commit 7257b0a (drawn core extracted, the other blocks on their
schematics) and compared the model's transfer with the transistors at the
19 points of that commit's wide sweep, 1 ns apart from -9 to +9 ns. Within
+-8 ns the model stays within 0.52, 0.36 and 0.42 % of its line's span
over 18 ns at tt, slow and fast. At +-9 ns, where a pulse ends 1 ns before
the next reference edge, the transistors give up to 1.56 % more charge
than the model (slow, -9 ns), and the model has no term for that. The full
table is written to build/sweeps/model-wide.md.

`make trim` ran the gain of the whole circuit from -1 to +1 ns at every
trim code on commit 2b900b0, with the trim mirror in its common-centroid
row (drawn core extracted, the other blocks on their schematics). The gain
follows the codes' units at every corner, from 0.1 uA below to 2.8 uA above
each nominal current, as the default code's gain is in the core's gain row.
The run of commit 7257b0a, with the mirror in two rows, gave the same gains
within 0.03 uA.

| trim1 trim0 | Nominal (uA) | tt (uA) | slow (uA) | fast (uA) |
|---|---|---|---|---|
| 00 | 43.75 | 44.73 | 43.90 | 46.26 |
| 01 | 50.00 | 50.97 | 50.04 | 52.53 |
| 10 | 56.25 | 57.27 | 56.22 | 58.88 |
| 11 | 62.50 | 63.65 | 62.43 | 65.26 |

## 6 Documents

The datasheet is `doc/datasheet.rst`, generated by the model. The design
review table is in `doc/design_review.rst`, each design failure
met on the way, with its cause and fix, is in `doc/failures.rst`, and the
runs at the crossings of the ranges are in `doc/crossings.rst`.
