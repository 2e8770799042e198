======================
drumcp design failures
======================

Each failure below was met on the way to the present circuit. It gives what
failed, the cause and the fix. Figures are from schematic runs at the corner
named.

1 Phase detector
================

1.1 Held first-stage node lost charge
-------------------------------------

With the flip-flop's own output on the upper device of its reset pair, the
held first-stage node lost about 190 mV to charge sharing when that output
rose (tt). The other flip-flop's output now drives the upper device, so the
node between the pair is already discharged when the own output rises.

1.2 Reset overlap moved with the pump's load
--------------------------------------------

The overlap was first set with a stand-in load of two inverters. The pump's
real inputs are lighter and unequal (3.9 um of gate on up, 0.9 um on dn), and
the overlap fell to 144 ps at fast, under its 150 ps target. The output stage
was re-centred on the real load (230 ps tt, 364 ps slow, 167 ps fast).

1.3 Delayed reset doubled the gain near zero phase
--------------------------------------------------

The first try at a longer overlap delayed only the other flip-flop's output
into each reset pair. Each flip-flop was then reset by its own undelayed
output, so within one delay of zero phase the leading pulse grew and the
trailing one shrank by the phase error, and the steps next to zero rose to
110 to 120 uA (tt, slow and fast). Both devices of each pair now take
delayed copies, and both flip-flops are reset at the same instant.

1.4 Blind zone at slow
----------------------

At ss, 1.08 V, -40 C the reset pairs stayed on until the delayed copies of
both outputs fell, 1.34 ns after the reference edge, and the divided clock's
edge 1 ns later was lost at -9 ns (design failures, section 4.6). The reset
now ends on the undelayed fall of the own output, through a three-device
stack, and only rising edges are delayed. The detector is ready again about
0.83 ns after the reference edge at slow.

1.5 Delay detectors that stretched at slow
------------------------------------------

The first rising-edge delay fed an rppd and cap_cmim ramp into an inverter.
Its overlap was 411, 544 and 800 ps at fast, tt and slow, because the slow
ramp into the inverter's midpoint stretched 2.9 times at slow, and the
blind zone came back. A skewed inverter in its place gave 617 to 908 ps,
because the weak PMOS's rise is itself a slow gate delay. A ratio detector
with a 2 um PMOS against a 1 um NMOS tripped within one gate delay (173 to
346 ps). The delay now ends when a 12 um NMOS, whose gate the ramp
discharges, turns off against a 1 um PMOS that is fully on, so the trip
follows the NMOS threshold. It comes earlier at slow, which offsets the
slower gates of the reset path. The overlap is 488, 516 and 596 ps at fast,
tt and slow, and 431 to 653 ps over the crossings.

1.6 Finger count moved the delay
--------------------------------

Changing the detector NMOS from one finger to two moved the overlap by 9 %,
because the model is binned by finger width and that gate is most of the
delay capacitance. The rppd length was set after the finger count.

1.7 Reset delay that set the blind zone
--------------------------------------

At ss, 105 C, 1.08 V the detector is ready again about 0.96 ns after the
later edge (clock to output, 415 ps of rppd delay, the reset stack and the
precharge), so the wide sweep loses its -9 ns edge at that crossing
(section 4.6). The delay is there only because the pump needs windows of
about 0.6 ns. A detector that resets through a two-device stack with no
delay, with the overlap stretched once in the pump, meets a blind zone of
0.7 ns at every corner but is not yet in the design (section 7). The blind
bench reads 1.058 ns for the present detector at slow_hot_low and 0.764 ns
at tt (``signoff sim`` of the blind bench on the circuits of commit 705ccb2
at slow_hot_low and ``signoff sim sweeps/drumcp.toml blind --corner tt`` on
commit 2b900b0, extracted core).

2 Charge pump
=============

2.1 UP and DN differed by 13 %
------------------------------

The PMOS cascodes were first drawn with fingers of 20 um and more, which fall
in a model bin with a threshold about 75 mV higher than the narrower bin used
by the PMOS diode's cascode. Every PMOS cascode now uses 11 um fingers and
every NMOS cascode 7.2 um fingers, so the diode, leg and source drains sit at
one voltage.

2.2 UP cascode gates stalled above vcp at slow
-----------------------------------------------

The pass devices that pull a PMOS cascode gate from vdd to vcp have less than
0.6 V of drive at ss, 1.08 V, -40 C, and the gate stalled above vcp. A short
turn-on pulse towards the far rail now does most of each swing.

2.3 Charge not linear within 1 ns of zero phase
-----------------------------------------------

The first whole-circuit inl run at tt gave 3.4 %FS with steps from 5.9 to
112.6 uA, all within about 1 ns of zero phase, and -5.5 fC at zero phase. The
UP source drain took 1.7 ns to settle after a steering edge, so the charge of
a pulse shorter than that was not linear in its width, and the turn-on pulse
added charge that depended on the width. Three changes were made, each
measured by the inl bench.

.. list-table::
   :header-rows: 1

   * - Change
     - inl (%FS, tt)
     - Steps (uA, tt)
     - Steps (uA, fast)
   * - First cut, 230 ps overlap
     - 3.43
     - 5.9 to 112.6
     - not run
   * - Steering retimed so that the dum-off window equals the input pulse,
       turn-on pulses realigned, UP drivers widened, up and dn loads equal
     - 1.18
     - 31.0 to 73.6
     - 50.4 to 94.8
   * - Reset overlap lengthened to about 450 ps at tt by a symmetric
       delayed reset in the phase detector
     - 0.35
     - 48.4 to 58.3
     - 51.5 to 61.2

The largest remaining steps sit next to zero phase on the UP side, where an
UP pulse of 450 to 700 ps is still settling, and at the first point of the
sweep, which followed too short a warm-up (now 15 cycles).

2.4 Trim mirror gain moved with the corner
------------------------------------------

The pump current was 48.9, 50.6 and 53.0 uA at slow, tt and fast. The trim
mirror's input units ran at a source-drain voltage equal to their gate
voltage and the branch units at vdd less gate_n, a gain error of 2.4 % that
moves with the corner, and an input unit 5 % wider cancelled it at tt only.
Every trim unit now sits under its own cascode on vcp, and input and branch
units are equal. Their drains agree within 5, 2 and 9.5 mV at tt, slow and
fast.

2.5 NMOS reference cascode near triode at fast
----------------------------------------------

At fast the DN source carried 3.1 % more than the reference (1.4 % at tt,
0.6 % at slow). gate_n is 0.250 V there, only 4 mV above the DN source drain,
so the reference cascode cannot saturate and the reference drain sits 45 mV
below the source drain. A comment in the pump marks the hazard. A reference
whose cascode drain is lifted to the output level is the fix that remains.

2.6 UP window shorter than DN with mirror-image logic
-----------------------------------------------------

With the UP and DN steering logic made identical, the UP window still came
out 19 to 53 ps shorter than DN in a pulse-only run, and the charge at zero
phase was -2.0, -2.1 and -1.5 fC at tt, slow and fast. The 110 um UP cascode
gate pulls the UP source drain by about 150 mV as it switches, and each UP
turn-on pushes 6 to 25 mV into vcp, because the pass devices conduct gate
charge into the line before the kick ends. With 1 nF on both lines the
shortfall halved, so the line ripple is the cause. A longer or shorter kick
and pass devices turned on only after the kick did not help.

2.7 vcp collapsed on the drawn core
-----------------------------------

At 200 MHz on the extracted core vcp fell by 111, 92 and 211 mV at tt, slow
and fast with the mirror-image steering of section 2.6, and by 360 mV at tt
with the steering before it; on the schematic it moved by under 4 mV. The NMOS turn-on kick pulled each UP
cascode gate below vcp while the pass devices to vcp were on, a path of
600 to 780 uA from vcp to vss for about 0.2 ns at each turn-on, 66 fC a
cycle against 75 fC of standing source. The longer pulses of the extracted
core separated each turn-on from its turn-off, so the kick's charge no
longer cancelled. Each cascode gate now turns on through a source follower
whose gate comes from a replica device on the line, so the gate slows to a
stop at vcp (vcn on the DN side) and most of the gate charge goes to vss
(from vdd on the DN side). The strong pass devices are gone. vcp now moves
by +0.3, +11.0 and +16.4 mV at tt, slow and fast (drive bench, extracted).
A first version that turned the hold device on four stages later passed
vcn and pushed it up by 44 mV at tt, so the followers stop short of the
line and the hold is on from the start. The follower cannot reach vcp at
slow, where vcp is 0.43 V and the replica has no headroom below it, so the
UP turn-on is late there (fixed in 2.11).

2.8 Steering chain slowed by its wiring
---------------------------------------

With the new phase detector the extracted core gave 79.4 uA of gain at slow
in the core bench against 49.95 uA on the schematic. The pump turns the out
cascode on with nand(d1, d5), so it needs the UP or DN pulse to outlast the
four inverters from d1 to d5. Those inverters are near minimum size and each
node picked up 11 to 20 fF of track and stub, so at slow the four stages
took 1.28 ns extracted against 0.33 ns on the schematic. The old detector's
longer reset happened to stretch the pulse past that, the new one does not,
and the DN request split in two. Shorter tracks by device order and shared
channel rows brought the detector's delay nets from 26 to 15 fF but left the
chain delay at 1.28 ns. Steering that works for pulses shorter than its own
chain, or chain nodes with under about 3 fF of wire, is the fix that
remains.

2.9 No operating point at fast with the gate followers
------------------------------------------------------

With the line-stopping gate followers and their replicas, the startup bench
finds no operating point at full supply at the fast corner: dynamic gmin,
true gmin and source stepping fail in both ramp directions, and every node
reads nan, so the row has no value there. tt and slow settle in 0.66 to
1.42 us.

Each follower stayed on at rest. Its switch was closed and the hold device
kept its source at the line, so it ran at the replica's Vgs and carried a
standing current through the hold. The UP dum follower drew 2.2, 0.01 and
3.8 uA from vcp at tt, slow and fast, and the DN one fed 1.9, 0.3 and
3.0 uA into vcn. The balance of vcp therefore held a mirror of its own
replica, whose current comes from gate_n and so from the trim mirror's
cascodes on vcp. A transient from zero and a DC sweep of both supplies
reach the solution, but the operating point does not. It converged at fast
with that follower removed, with its gate or the replica's source on a fixed
level, with vcp an ideal source, or with its switch open. The follower
drains (dn_lift, up_drop) are not the cause, because the point still failed
with the follower's drain tied to vss.

Each follower switch now has a window switch in series, on while the other
cascode of its side is on and for 0.36 to 0.49 ns after it turns off (a
skewed inverter), so the followers conduct through the make-before-break
overlap and are off at rest. A window of the overlap alone closed before the
UP follower had brought its gate to vcp, and the hold device had to finish
the swing. The operating point now converges at every corner. The startup
bench settles in 0.70 to 1.10, 0.66 to 1.42 and 1.24 to 1.34 us at tt, slow
and fast, and vcn sits at its reference at fast (0.490 V, against 0.504 V
with the followers on). Without the standing current the vcn push source
keeps its own current, and the regulator bench gives 68.5, 73.4 and 67.5
degrees of phase margin on vcn at tt, slow and fast (55.8, 74.1 and 57.6
before) and 79.6, 80.0 and 79.7 on vcp (76.1, 80.0 and 74.2 before).

On the extracted core the drive bench gives 54.2, 53.9 and 55.9 uA UP and
51.8, 51.1 and 53.8 uA DN at tt, slow and fast (53.9, 53.4, 55.7 and 51.7,
50.1, 53.6 before), a charge at zero phase of -3.3, -7.9 and -3.4 fC (-3.8,
-7.0 and -4.1 before), and a vcp shift of +3.1, +5.2 and +3.6 mV (+0.3,
+11.0 and +16.4 before).

2.10 No operating point at ff, -40 C, 1.32 V
--------------------------------------------

At the crossing fast_cold_high the buffer and regulator benches found no
operating point, and the startup bench failed the same way with an earlier
pump. Gmin stepping, source stepping and the transient fallback all failed.
With an older pump it had failed with every follower and replica removed.
It converged when the pump saw vcp or vcn from an ideal source.

The circuit did have a solution there. A DC sweep of the temperature from
-20 C to -40 C reached it with no jump, and so did a sweep that scaled every
supply and the reference from zero. The point also failed at -45 C, -50 C
and 1.34 V, and it converged at -30 C to -42 C other than -40 C, so the
failure was scattered over the cold fast corner. These sweeps and the
points below were run on the regulator bench's circuit with an operating
point alone, on the schematic.

The cause was a loop through both lines and both follower replicas. The vcn
replica feed is biased from gate_p, which follows vcp through the PMOS diode
cascode, and the vcp replica sink was biased from gate_n, which follows vcn
while the NMOS reference cascode runs in triode, as it does at fast. With a
pump gate at its rail a replica overrides its line: at this crossing the
feed gives 25 uA into vcn against the line's 5 uA sink, and the sink draws
54 uA from vcp against its 15 uA source. The loop from vcp through gate_p,
vcn and gate_n back to vcp then has positive gain. Either replica current
from an ideal source made the point converge at -40 C and -50 C.

The vcp replica sink now mirrors a diode fed from ibp, the pump's input
gate, which does not depend on vcn, so the loop is open. It carries 0.66 uA
at tt against 0.61 uA before. Cascoding both replicas on the lines instead
converged with trim 01 but not with trim 11. With the change the operating
point converges with trim 11 at every point tried on ff from -30 C to
-60 C, 1.28 V to 1.40 V and vddio 3.3 V to 3.8 V, and with trim 01 at
-30 C, -40 C and -50 C. A supply sweep from zero still needs the transient
fallback between 0.185 and 0.25 of full supply, where the vcp amplifier's
output jumps from 2 mV to 0.21 V and later from 0.32 V to 0.57 V, so that
low-supply range is not yet free of unsettled states.

The figures after the change are listed below. vcn_pm and vcp_pm come from
the regulator bench on the schematic, buffer_pm and the startup settling
time (both ramp directions) from the buffer and startup benches with the
extracted core, each run as ``signoff sim CONFIG BENCH --corner NAME``.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcn_pm (deg)
     - vcp_pm (deg)
     - buffer_pm (deg)
     - Settling (us)
   * - fast_cold_high
     - 66.9
     - 78.4
     - 59.4 to 62.5
     - 0.36, 1.16
   * - tt
     - 68.5
     - 79.6
     - 62.1 to 64.3
     - 0.30, 1.08
   * - slow
     - 73.4
     - 80.0
     - 63.8 to 65.8
     - 0.66, 1.06
   * - fast
     - 67.5
     - 79.7
     - 60.0 to 62.2
     - 1.20, 1.34

2.11 UP cascode gates turned on later than DN
---------------------------------------------

On the redrawn core the charge at zero phase was -4.5, -15.5 and -4.7 fC at
tt, slow and fast (``signoff sim signoff/core.toml core --corner X``,
extracted core). At slow the UP out gate came within 50 mV of vcp 1.38 ns
after the UP edge and the DN out gate within 50 mV of vcn after 1.21 ns. The
UP dum cascode was off by then, so the UP source drain rose by 80 mV into
triode and the UP pulse lost charge. The UP gate carries three times the DN
gate's capacitance, but its PMOS follower was only twice as wide as the DN
one and gives about half the current for its width. At slow the replica had
no headroom below vcp (clamp_p at 0 V), and the UP gate was still 110 mV
above vcp 1.1 ns after the edge. Three changes were tried in turn, each
measured by the core bench.

.. list-table::
   :header-rows: 1

   * - Change
     - tt (fC)
     - slow (fC)
     - fast (fC)
   * - None, present pump
     - -4.54
     - -15.50
     - -4.71
   * - UP followers and their replica in wells on their sources
     - -6.02
     - -8.54
     - -6.31
   * - As above, with the UP followers and their switches twice as wide
     - -2.01
     - -2.23
     - -2.41
   * - As above, with the UP followers six times as wide as the DN followers
       (36 um against 6 um) and their switches three times as wide (12 um)
     - +0.00
     - +0.79
     - -0.47

The wells alone gave the replica headroom at slow but added their
capacitance to the UP gates, so tt and fast got worse. The last change
matches the UP follower's current per unit of gate capacitance to the DN
one's, and it is the present pump. The inl bench then gives -0.23 and
+0.19 fC at zero phase at tt and slow
(``signoff sim signoff/drumcp.toml inl --corner tt`` and ``--corner slow``,
extracted core, schematic rest), with 0.673 and 0.758 % INL and steps of
48.2 to 60.3 and 46.4 to 58.8 uA. The largest steps sit at zero phase and
the point above it, where both pulses are short, so step_max is still
missed. The wide bench at slow gives no sign error (the -9 ns edge is kept)
and the drive bench at fast 55.3 uA UP and 52.8 uA DN. The lock bench
settles 6.1, 1.2 and 11.0 ps off at tt, slow and fast (68.6, 132.6 and
68.1 ps before), and the inl bench at fast gives -0.58 fC at zero phase.

The drawn core of every one of the three changes fails the kit's DRC
(``signoff run signoff/core.toml``), with four M2.b and four V2.b errors in
the DN half's follower window inverters. The stubs of on_dn_dum and
on_dn_out come from the NMOS row and the flipped PMOS row in neighbouring
columns, 0.27 um apart, to one track, so their Metal2 lies 0.07 um apart
where both reach it. A stub is lifted only beside a stub of another net.
The core grew from 17 757 to 21 230 um2 with the three new well rows. Both
are still open.

2.12 Output noise from the mirror chain
---------------------------------------

The stretch row asks for 5 pA/rtHz at 1 MHz with one source on, and the
noise bench reads 22.1 to 24.1 pA/rtHz (estimate from .noise, pump on its
schematic, UP on). Three runs of ``signoff sim signoff/drumcp.toml noise
--corner tt`` on the pump of commit 88d6cff, each with the UP
source gates moved to a node filtered from the PMOS diode, show where it
comes from. With an ideal noiseless 1 Gohm and 1 nF, a bench-only check
and not kit devices, the noise fell to 3.00 pA/rtHz, so nearly all of it
is the mirror chain ahead of the sources, amplified five times by the
source mirror. With an rppd of about 200 kohm (four segments of
0.5 x 95 um) and one cap_cmim of 58 x 58 um (about 5 pF) it read
7.22 pA/rtHz, the rppd's own noise being most of what is left. With two
such capacitors (about 10 pF) it read 5.42 pA/rtHz. That filter takes about
7000 um2 of MIM for the UP side alone, and the DN side needs the same,
against a core of about 23 000 um2, so it is not in the design and the
row stays a stretch row.

2.13 UP cascode gates coupled charge into the output
----------------------------------------------------

With the pump of section 2.11 the CI run of commit 1d6f006 (extracted core)
missed step_max at every corner (57.7, 58.3 and 59.0 uA at tt, slow and
fast), drive_up at fast (55.05 uA) and the charge at zero phase at tt and
fast (-1.25 and -1.68 fC). The largest step sat just above zero phase,
where the UP pulse was still settling. The UP out and dum cascodes were
110 um wide, three times the DN cascodes' gate charge, and their gate swing
of about 0.6 V reached the output through their gate-drain capacitance.
Both are now 55 um (five 11 um fingers) and the diode's cascode 11 um, with
the drivers unchanged. On the schematic at fast (``signoff sim
signoff/drumcp.toml inl --corner fast --schematic``) the largest step fell
from 57.71 to 53.51 uA, the charge at zero phase from -2.28 to -0.33 fC and
the INL from 0.514 to 0.219 %, and the drive bench's UP current from 54.81
to 53.02 uA.

Halving the UP drivers with the gate (followers of 20 or 16 um, switches of
8 um, pull-up and hold of 4 um) turned UP on late. On the extracted core
the largest step at fast rose to 57.71 and 58.47 uA and the charge at zero
phase fell to -1.69 and -2.14 fC at fast and -2.07 and -3.01 fC at slow, so
the drivers keep their size.

The narrower cascode needs about 40 mV more gate drive (gm/ID 18 against 22,
sizing table at 27 C), which came out of the UP source's drain. Its margin
above Vdsat at the window ends fell to -0.2 and -6.7 mV at tt and -12.5 and
-17.3 mV at slow (mismatch bench, pump on its schematic). The vcp reference
diode is now 0.55 um wide instead of 0.75 um, which lowers vcp by 30 to 50
mV. The UP source keeps 33.9 and 26.7 mV at tt, 17.1 and 11.9 mV at slow and
45.1 and 35.8 mV at fast, and the UP cascode 78.5, 144.9 and 12.5 mV at the
top of the window (111.6, 173.3 and 49.3 mV before). Diodes of 0.6 and 0.54
um left 3.4 and 10.2 mV at the smaller of the two.

The faster UP gate left +2.09 fC at zero phase at slow, +2.88 fC with the
new vcp, and the lock bench at slow then settled 54.9 ps off (limit 50).
The UP follower at 28 um gave +2.73 fC, so the UP side is not what sets it
at slow. The DN follower's drain hangs two PMOS switches below vdd, which at
1.08 V and -40 C leave it little drive. With both switches 12 um wide in
place of 8 um the inl bench gives -0.48, +0.96 and -0.41 fC at zero phase
and largest steps of 53.16, 53.44 and 54.70 uA at tt, slow and fast
(extracted core). The CI run of commit 7257b0a, with the leg and diode of
section 2.14, gives -0.48, +0.93 and -0.40 fC and 53.03, 53.43 and
54.64 uA, the UP current at 200 MHz at most 53.11 uA, and the lock bench
settles within 14 ps at every corner.

2.14 Random mismatch over the limit with a new sample draw
----------------------------------------------------------

With the changes of sections 2.13 and 4.9 the mismatch bench at tt read
-3.82 to +5.00 % as mean +- 3 sigma of its 40 samples (limit +-5), where
the CI run of commit 1d6f006 had read -3.06 to +4.40 %. The draw of each
device's deviation follows the netlist, so the new netlist drew new
samples. Over 300 samples the same pump, before its DN follower feed was
widened (the mismatch bench holds the feed off), gave -3.40 to +4.13 %
(``signoff sim signoff/drumcp.toml mismatch --corner tt --samples 300``),
a sigma of 1.26 % against the 1.25 % that the matching budget allows, so
the 40-sample figure stood within its scatter of the limit. The UP/DN ratio
is set by one leg unit against five DN units and one PMOS diode unit
against five UP units, so the single units carry five sixths of the
variance. The leg and the diode are now two units each at 20 uA, which cuts
the sigma by about a quarter, and the 40-sample figure reads -2.72 to
+3.33 % (schematic pump, which the mismatch bench uses). The two
units sit in the source array's rows about the centroid of the five
source units. They cost 12.3 uW at tt, of which the buffer's smaller
load diode returns 6 uW (section 4.9).

3 Bias
======

3.1 Source followers could not carry the driver current
-------------------------------------------------------

Plain followers on vcn and vcp with 30 uA standing moved by -22 mV and
+33 mV under a 30 uA load at tt, against 20 mV. A PMOS follower on vcp cannot
work at slow, where vcp is about 0.46 V and its gate would have to go below
ground. Both lines are now regulated by hv error amplifiers on vddio.

3.2 Reference diode with no defined state
-----------------------------------------

With tt transistors and wcs passives the startup bench found no operating
point: dynamic gmin, true gmin and source stepping failed, and the poly
resistors reported terminal voltages beyond vmax on the way. The reference
diode was cascoded, and its cascode took its gate from ncas, a level made
from the reference's own current, so iref was defined only through that
loop. The reference is now a plain diode, and every cascode level hangs from
it. The old circuit with only that change found its operating point at the
same crossing.

3.3 vcp line oscillated after a vddio ramp
------------------------------------------

At ff, -40 C, 1.32 V and 3.6 V, with vdd already on, vcp swung by +-19 mV
around 0.738 V for the whole run after vddio ramped. Each line had a Miller
compensated output device and a second output path, a chain of mirrors from
the amplifier's output to a device of the other polarity. That chain's poles
lay outside the compensated loop and are the likely cause; no loop-gain run
of the old line was made. Each line now has one output device driven by
its amplifier (a push source on vcn, a pull sink on vcp) and a fixed current
the other way, so the Miller loop has one pole at its output. The regulator
bench opens each loop at its sense input with the pump held in each steering
state.

3.4 Pump bias current moved with the corner
-------------------------------------------

The ibp sink gave 10.04, 10.18 and 10.39 uA at slow, tt and fast against
9.99, 10.06 and 10.11 uA of reference, because its short cascode let the
sink's drain follow the pump's diode voltage. Every sink is now a unit with
a long cascode whose gate comes from a replica stack, so its drain sits at
the reference diode's voltage. The regulator bench prints each sink against
the reference diode.

4 Whole circuit
===============

4.1 No operating point
----------------------

Transient runs of the whole circuit stopped with "Transient op failed,
timestep too small". The TSPC nodes sit between off devices at the operating
point, and gmin and source stepping fail. The clocked benches now set up and
dn to 0 with .ic, which defines every node of the phase detector.

4.2 Five times more time points than needed
-------------------------------------------

The first inl run took 190k points and 5.4 minutes. ngspice takes the print
step as the largest time step when none is given, and the deck asked for
5 ps. The benches now print at 50 ps, which gave 65k points at tt with the
same figures.

4.3 Static phase error in the loop
----------------------------------

The first lock run at tt settled with a constant phase error of 158 ps
(limit 50 ps). The pump gave -3.7 fC at zero phase with a small UP gain near
zero, so the loop settled where the UP pulse cancels that charge. The fix is
in the pump (2.3).

4.4 Power over the limit
------------------------

The first whole-circuit power run at tt gave 530 uW against 500 uW. The bias
block drew 108 uW against the 36 uW planned, most of it in the standing
currents of the line regulators. The regulators now idle at 4 to 5 uA with
1 uA amplifier tails, and the buffer runs a 5 uA tail and a 120 uA second
stage, which gave 460 uW at tt.

On the drawn core the power rose to 583 uW, and to 619 uW once the gate
followers got their windows (power bench, tt, extracted core). The
buffer's second stage now runs 90 uA in place of 120 uA, which still
leaves 27.5 uA in its drive device with the largest trim current sourced.
Its Miller zero resistor went from 1.6 to 6.4 kohm, above 1/gm of the drive
at that current, and the buffer's phase margin is 62.1, 63.8 and 60.0 deg
at tt, slow and fast (64.3 to 65.7 deg before). Power fell by 32.5 uW to
586 uW.

4.5 The pump loads the cascode lines the other way
--------------------------------------------------

The lines were first budgeted for the drivers pushing charge into vcp and
drawing it from vcn. The pump's turn-on pulses instead draw from vcn, which
pulled vcn 100 mV low at 100 MHz, and at slow and 240 MHz they push charge
into vcp, which rose by 104 mV. Each line regulator now has a mirror path
that carries current in the other direction (up to 20 uA into vcn and 30 uA
out of vcp), and both lines move under 1 mV on average at 240 MHz.

4.6 Edge lost at -9 ns at slow
------------------------------

With the longer reset overlap, the wide sweep at slow loses the divided
clock's edge at -9 ns, and the detector then holds a 1 ns lead (one sign
error, +53.8 fC at -9 ns, and +34 fC instead of about +450 fC at +9 ns). The
edge arrives 1 ns after the reference edge that starts the reset, and at
ss, 1.08 V, -40 C the reset and the weak precharge of the first stage take
about that long. The sweep first stepped from zero phase straight to each
target, which gave the divided clock one 1 ns cycle. It now enters and
leaves each point at no more than 2 ns a cycle, the slew of a divided clock
20 % off at 100 MHz, and holds the target for two cycles before the measured
one. The edge is still lost in that steady state, so the blind zone itself
is about 1 ns at slow. Reset delays of 0.35, 0.4 and 0.5 um channel length
and a three-device reset stack all gave the same sign error, and tt and fast
have none.

4.7 Tight inl run stopped
-------------------------

The inl run with reltol 1e-5 and a 1 ps largest step (``make inl-tight``)
stopped with "timestep too small" at 554.975 ns (tt), with and without
maxord=2, after about 25 minutes. That instant starts an edge of both clocks
at zero phase, where the reference PULSE and the divided clock's PWL break
together. Two more tries stopped at the same instant. With both clocks
written as PWL from the same rounded times, so that the coincident edges
give one breakpoint, the run stopped after about 24 minutes with a timestep
of 1.25e-24 s and the trouble node v.xframe.xiref.vset#branch, the branch
current of the reference diode's own supply. With itl4=100 added, it stopped
in the same way. The step at the stop is below the resolution of a time near
555 ns (about 1e-22 s), so ngspice cannot step past that edge once it cuts
the step there. The run stays on the pending list.

4.8 Shorter benches that read differently
-----------------------------------------

To bring CI under its time budget the clocked benches were shortened, and
two shortenings changed the figures. The frequency bench measured over
two beats after two warm-up cycles read 46.6 to 66.3 % at tt on the
schematic, close to the 47.1 to 67.1 % of 36 cycles. Over one beat after
one warm-up cycle, with a 200 ps largest step, it read -1.3 to 47.4 % (the
extracted core, so not a clean comparison), so it keeps two beats, two
warm-up cycles and a 50 ps step. The drive bench with 30 warm-up cycles read 0.23 uA more than with 60,
because the lines settle with a time constant of about 120 ns under the
drivers' load, so it keeps 60 warm-up cycles and measures 5 cycles a point
instead of 10.

The clocked benches ran with a charge tolerance of 1e-16. With the
simulator's default of 1e-14, on the extracted core at one corner each (``signoff sim``), lock read
68.6 ps at tt as before in 237 s of analysis against about 500 s, wide at
slow read the same sign error and -457.5 fC against -457.4 fC in 217 s
against 455 s, and freq read 46.8 to 67.6 % at tt as before in half the
time, so those three use it. inl read 0.654 % and steps of 47.5 to
59.2 uA at tt against 0.576 % and 49.0 to 58.3 uA, and 1e-15 read 0.593 %
and 49.3 to 57.6 uA, so inl keeps 1e-16. drive read 53.7 and 51.8 uA at
tt against 53.9 and 51.7 uA and keeps 1e-16 as well, because its rows are
held to a fraction of a microampere. The lock bench now starts 0.2 % slow,
runs 60 cycles and reads the last 20, as the function rows ask: 70.0 ps at
tt against 68.6 ps from the last 10 of 80 cycles, in 176 s.

The clocked benches were shortened once more after the short reset of
commit 4079d33 made them slower. Each bench was run before and after at
tt, slow and fast with ``signoff sim`` on the extracted core. The drive
bench with 30 warm-up cycles in place of 60 read DN 0.157 uA higher at
slow. The drivers' mean load on vcp takes more than ten cycles to settle
after the clocks start (7.4 uA falling to 2.2 uA at tt with the lines
held), and the regulators then need about 300 ns to bring the lines back.
The bench now holds both lines under the mean load that a held run of 15
cycles finds, so the regulators carry it from the operating point, and
releases them 1 ns before the 16th edge. It reads UP and DN within
0.08 uA of the 60-cycle bench at every corner in 30 cycles and a 15-cycle
run at the default charge tolerance. The lock bench reads the last 20 of
45 cycles, 3.30, 5.18 and 2.05 ps at tt, slow and fast against 3.41, 6.83
and 1.59 ps from the last 20 of 60. The inl sweep and the model's
transistor run start after five warm-up cycles in place of 15 and ten.
The first inl steps then move by up to 0.46 uA, but the INL, the steps
and the charge at zero phase move by less than 0.006 %FS, 0.09 uA and
0.006 fC, the largest switching current by 0.6 uA of 235 uA, and the
model error by less than 0.08 %FS. The wide bench no longer leaves its
last point, and the frequency bench stops at the end of its second beat,
which leaves both benches' figures as they were. The frequency bench over
one beat after two warm-up cycles, computed from the records of these
runs, read 1.4 % low at 25 MHz at tt and 1.9 % low at 100 MHz at fast,
both with the divided clock 20 % fast, because the first beat after the
start is not yet periodic, so it keeps two beats. The wide bench keeps its
15 warm-up cycles, because its smallest step at slow is 0.065 fC, between
the saturated charges at +8 and +9 ns.

4.9 Power over the limit with the drawn core
--------------------------------------------

The CI run of commit 1d6f006 gave 544 uW at tt. The block power bench
(``make power-split``, extracted core) split the same circuit into 307.6 uW
in the core, 51.4 and 18.1 uW in the bias block on vdd and vddio, 121.6 and
33.5 uW in the buffer on vdd and vddio, and 12.1 uW in the reference
current. Four changes brought it under the limit.

.. list-table::
   :header-rows: 1

   * - Change
     - Saved
   * - The buffer's tail takes its gate from the bias block's iogate line,
       so the buffer's own 5 uA diode on vddio, the bias block's 10 uA split
       sink and its 1 uA hv cascode level go
     - 26 uW
   * - UP cascodes at 55 um (section 2.13), half the gate charge that the
       UP drivers pull from vdd
     - 9 uW
   * - vcp standing source at 10 uA instead of 15 uA, since the pump draws
       about 4 uA from vcp at fast and 200 MHz
     - 6 uW
   * - Buffer first stage at 2.5 uA and second stage at 80 uA, with a
       9.5 kohm zero resistor and 0.6 pF of Miller capacitance
     - 20 uW

The first two savings were read from schematic runs with a supply source
for each block or device group, and the last two are the standing currents
taken out times their rail. The buffer's phase margin is now at least
65.2 deg at a unity-gain frequency of 5.1 to 5.8 MHz (buffer bench,
schematic), and its second stage keeps 17.5 uA with the largest trim
current sourced. With 0.43 pF and the second stage still at 90 uA it had
61.6 to 64.4 deg at 7.4 MHz, and at 80 uA with the 6.4 kohm resistor
54.3 deg at fast.

Two more savings were tried and left out. The phase detector's delayed
output rises through a weak PMOS that fights the trip device from the
output's edge until the trip, about 17 uA at tt in exploratory schematic
runs. A PMOS in series, gated by the delay node, cut it to 5 uA but
stretched the pulse at slow from 568 to 699 ps. The pull-up at 0.26 um
length with a trip device of 6 um cut it to 7 uA, and with 12 fF on the
delay node to keep the pulse at tt, the wide bench at slow lost the edge at
-9 ns again (one sign error, extracted core). With 9.5 fF it kept the edge,
but the smallest step at slow fell to 1.3 fC, so the detector is as in
section 1.5. A vcn standing sink of 2.5 uA lowered the vcn regulator's
phase margin at tt to 50.3 deg.

The leg and diode units of section 2.14 added 12.3 uW. The buffer's load
diode now takes 5 uA, from two units in series in the bias block, instead
of 10 uA, which returns 6 uW. That lowered the buffer's phase margin to
59.2 to 61.5 deg over the corners (65.2 to 69.5 deg before), and 1 pF on
the load diode's gate gave back only about 1 deg, so it is not used. The
power bench in the CI run of commit 7257b0a gives 487.2 uW at tt
(extracted core, schematic rest).

5 Layout
========

5.1 Metal areas and poly enclosure under the minimum
----------------------------------------------------

The first source array failed M1.d, Cnt.d and LU.a in the kit's DRC. The
Metal1 gate pad of a single-finger cascode spanned only the finger
(0.07 um2), the poly around a gate contact on a 0.25 um finger was 0.045 um,
and P+ active in the PMOS cascode row lay more than 20 um from the one ntap
at the top of the well. The gate buses and poly bars now overhang the outer
gates by 0.1 um, and the well has a second ntap strip along its bottom.
Later the 0.29 um via pads on short Metal1 strips (M1.d), tracks that held a
single stub (M3.d) and the kit's top plate of a 2 um MIM (TM1.a) were each
widened or lengthened to the minimum.

5.2 Source array placed twice
-----------------------------

The first whole-core drawing gave LVS widths of 34 um for the 17 um UP units.
The list of devices still to place was made before the source rows were
taken out of it, so the array was drawn twice. The source rows are now built
first.

5.3 Charge at zero phase from unequal wires
-------------------------------------------

The first whole-core drawing put the phase detector at one end of the logic
rows, so up ran past the whole DN section (59 fF of wire against 27 fF on
dn), and the extracted core gave -8.7 fC at zero phase at tt against
+0.08 fC on the schematic. The core is now drawn as two halves mirrored
about one axis, with every PFD node pair equal to 0.01 fF and the cascode
gate routes equal. The remaining offset (-1.9 fC at tt, +2.4 fC at fast,
core bench) follows the pump's own UP and DN steering, whose netlists differ.

5.4 Kit LVS refused the reference netlist
-----------------------------------------

The kit's LVS stopped with "Poly resistor should have 3 nodes", because the
flat reference wrote each rppd without its bulk. The reference now carries
it.

5.5 Two drawings at once broke each other
-----------------------------------------

A CI run failed when the two planted faults rebuilt the core at the same
time: the kit's PCell library writes and deletes files of fixed names in
the temp folder as it loads, and one build deleted the other's. Each build
now runs the kit's PCells with a temp folder of its own.

5.6 Switching nets loaded by their channels
-------------------------------------------

The first mirrored drawing gave every net of a level a track of its own at
0.6 um pitch, took every supply source up to a track, and ran the spines of
all nets side by side in the order of their names. The channels of the
logic were as tall as their levels had nets, and every stub crossed them.
The extracted core carried 1124 fF of wire, 754 fF of it on the switching
nets, with 11 to 13 fF on each steering chain node and 26 fF on each
delayed reset net (extraction of ``signoff/core.toml``). The logic now
stands in columns, each NMOS under the PMOS of its gate, ordered for the
shortest nets. Supply sources drop to their tie in Metal1, nets that lie
clear of each other share a track, tracks lie 0.9 um apart, and the spines
of switching nets take the columns next to the rows. The same extraction
gives 677 fF in all, 414 fF on the switching nets, 3.7 to 6.1 fF on the
chain nodes and 9.0 fF on each delayed reset net, and the core area fell
from 20 996 to 17 073 um2. Two first tries failed the kit's DRC: a PMOS
gate stub 0.35 um from its track was under the Metal2 area (M2.d), and a
0.2 um track with one stub was under the Metal3 area (M3.d). The top track
now lies 0.9 um from the flipped row, and a track with one stub is drawn
0.75 um long. The chain is a ring, because d1 and d5 meet at the out
request, so in one row one of its nodes spans several columns. Nodes under
4 fF each need connections between neighbours outside the channel.

The shorter wiring did not bring the rows missed at tt within their limits.
The inl bench at tt (``signoff sim signoff/drumcp.toml inl --corner tt``,
extracted core, schematic rest) gives 0.669 % INL, steps of 48.0 to
59.4 uA and -3.93 fC at zero phase, against 0.576 %, 49.0 to 58.3 uA and
-3.8 fC with the first drawing. The power bench at tt gives 541 uW against
583 uW. At slow the same inl bench got worse, with 1.065 % INL, steps of
46.2 to 65.7 uA and -10.19 fC at zero phase, against 0.437 %, 48.4 to
55.5 uA and -6.97 fC. The lighter delayed reset nets shorten the detector's
pulses as well as the chain, so at zero phase both out cascodes now switch
for a short time, and the UP turn-on at slow is late (2.7).

5.7 Stubs of one net side by side
---------------------------------

With the windowed gate followers of section 2.9 in the redrawn core, the
kit's DRC found four Metal2 notches of 0.07 um (M2.b) and four Via2 pairs
0.08 um apart (V2.b). In a column whose NMOS and PMOS differ in length,
their gate stubs of one net came down 0.27 um apart to the same track,
each with its own via. Stubs of one net on one layer closer than 0.45 um
are now joined along the track and share one via. The planted LVS fault,
a patch of the stub drawing, no longer applied to the redrawn script and
failed the core's fault check, so the patch was written again against it.

5.8 Drawing that followed the hash seed
---------------------------------------

Two CI runs of the same commit drew two different cores: the column order
of the logic came out of a search whose cost summed over sets, so Python's
string hash seed changed the float sum, and between orders of equal cost
the restart with the smaller rounding won. The extracted wire differed by
5 fF in all, and the charge at zero phase by about 1 fC at every corner
(-1.25, -0.85 and -1.68 fC against -0.23, -0.21 and -0.70 fC at tt, slow
and fast, CI runs of commits 29d25a2 and 315f40e). The cost now sums over
sorted nets and compares rounded costs, and drawings with four hash seeds
are identical. The drawing kept is the one most seeds gave before, the
first of the two above.

6 Model
=======

6.1 Charge at zero phase from an unsettled run
----------------------------------------------

The first model bench took the charge at zero phase from eight cycles of
the whole circuit after its operating point, and missed the model row at
slow with 3.62 %FS (``signoff sim`` of the model bench, extracted core,
before the present pump). That run gave -11.0 fC at zero phase, where the
transistors' sequence, entered from -2 ns after ten warm-up cycles, gave
-7.9 fC, because the cascode lines settle under the pump's load with a
time constant of about 120 ns. With 24 cycles the run gave -7.93 fC and the
error fell to 2.12 %FS. The model now reads the last whole cycle of 24.

6.2 Droop term larger than the transistors show
-----------------------------------------------

The term Cp dVdum takes the droop of dum at the end of a pulse, the
longer pulse's current over the capacitance that holds dum, and Cp as the
extracted coupling from dum to the output inside the core. With the
first drawn core (37 fF of coupling) the model's error at tt was 1.94 %FS
with the term and 1.38 %FS without it (``signoff sim`` of the model bench
at tt, extracted core, the second figure recomputed from its record), because the buffer restores dum
within the cycle and the measured charge is taken over the whole cycle.
The redrawn core has 12.6 fF of coupling, and the term moves the charge by
at most 0.4 fC at +-2 ns, so it stays as an upper bound.

7 Short reset and overlap stretch
=================================

The figures of this section come from runs outside the project unless a
run of a project bench is named: a probe deck that saves the steering nodes
over the blind bench's clocks, and a short deck of nine points 100 ps apart
over +-0.4 ns with ten warm-up cycles, both run with ``signoff sim`` on
snapshots of the netlists with the drawn core extracted. Their steps are
read like those of the inl bench but after fewer warm-up cycles. The window
is the time for which d1 is low at zero phase.

7.1 Slow trip edge stretched the window at slow
-----------------------------------------------

The first stretch fed its rppd ramp into a skewed inverter whose weak
NMOS was gated by the ramp itself. The trip came near 0.6 vdd and not near
the PMOS threshold, and the weak device pulled stretch down over 0.3 ns at
fast and 0.47 ns at slow_hot_low, so the steering window was 0.65 ns at
fast and 1.05 ns at slow_hot_low (schematic). The weak device is now gated
by the node above the rppd, which is low during the overlap and high after
it, and the trip is restored by an inverter and a NAND. The trip then
comes earlier at slow_hot_low than at fast, counted from the end of the
overlap.

7.2 Window started by the stretch on the lagging side
-----------------------------------------------------

With each chain's NOR fed by a copy of up two inverters late, the stretch
rose as early as the lagging side's own copy, and the lagging window
started on whichever came first. The inl bench read 1.32 %FS with steps of
41.6 to 78.2 uA and -1.71 fC at zero phase (``signoff sim`` of the inl
bench at tt on a snapshot, extracted core). The NOR now takes up itself,
which starts the window, and the copy held over the reset, which covers the
gap until the stretch is up.

7.3 Lagging output slowed by the other reset stack
--------------------------------------------------

The latch outputs drive both reset stacks. The lagging output turns on the
other flip-flop's stack while that stack discharges its first stage, so it
sees the Miller capacitance of a falling drain, and the leading output does
not. d1 fell 62, 71 and 75 ps after up with up leading, at zero phase and
lagging (schematic, tt), and the steps next to zero were 59.5 and 64.4 uA.
The stretch first took its inputs from buffers of its own, which left
56.2 and 57.1 uA, because the NOR's input still came from the loaded
output. The pump's steering and overlap inputs now come from inverters of
their own on the second stage, and the steps next to zero read 52.2 and
53.1 uA on the same deck.

7.4 No operating point at fast_cold_high
----------------------------------------

With the pump's inputs on inverters of the second stage, the clocked
benches found no operating point at ff, -40 C, 1.32 V: gmin and source
stepping and the transient fallback failed. The second stage floats at an
operating point, so the pump's inputs were undefined, which the earlier
detector avoided because the pump hung on the latch outputs that the
benches set with .ic. Every clocked bench and the model's pulse run now set
up_drive, dn_drive, up_overlap and dn_overlap to zero as well.

7.5 Stretch that never fired on the drawn core
----------------------------------------------

The stretch lay beyond the NMOS source, with 38 fF of wire on stretch and
25 to 29 fF on its inputs. Its inputs came through two inverters from a
pulse about 0.15 ns wide, which did not get through, so ramp never fell and
each window ended on its held copy of up. The whole sign-off run on that
netlist (``signoff run signoff/drumcp.toml`` on the working tree before
commit 4256117, extracted core) read 1.57, 1.42 and 5.73 %FS INL at tt,
slow and fast with steps down to -92 uA at fast. The stretch now lies next
to the axis (22 fF on stretch, 9 fF on each input), and its inputs come
from the detector's own inverters.

7.6 Stretch that cut the lagging side's NOR
-------------------------------------------

The stretch rose while the lagging side's d1 was still falling, and it cut
the NOR's PMOS stack off from d1, so the lagging side's d1 fell faster than
the leading side's. The steps next to zero at fast were 57.0 uA (extracted,
short deck). The stretch now drives only the NOR's PMOS stack, with a weak
keeper on d1, and two inverters after its NAND keep its rise two stages
clear of the lagging d1.

7.7 Charge sharing in the reset pair
------------------------------------

At slow the lagging flip-flop set 167 to 187 ps after its edge, depending
on the lead of the other, and the steps next to zero read 43.0 and 56.0 uA
(extracted, short deck). The node between the reset devices was left
discharged, and the other side's rise connected it to the precharged first
stage. A PMOS from vdd to that node, gated by the own output, removed the
sharing but charged a first stage that its high clock held low after a
reset, and the probe at fast showed the reference flip-flop set 0.24 ns
after a divided-clock edge with no reference edge. The PMOS now ties the
node to the first stage while the output is low, and the steps at slow read
47.6 to 53.0 uA on the short deck.

7.8 First stage barely discharged at fast
-----------------------------------------

At fast the reset pulled the earlier flip-flop's first stage only to 0.17
to 0.26 of vdd before its output fell and opened the stack, so a blind
figure that required the stage to fall below 0.1 vdd had no value. The
flip-flop resets once its second stage is pulled up, which a partial
discharge does while its clock is low. The blind post now takes the time
at which the output has fallen and the first stage is back within 10 % of
vdd.

7.9 Window length against power and the slow corner
---------------------------------------------------

With the stretch restored by a NAND of ramp and the trip and three
inverters, the step just above zero phase at fast read 53.8 uA on the
schematic but 55.97, 55.66, 55.25, 55.03 and 54.71 uA on the extracted
core with stretch resistors of 7.5, 10, 14, 18 and 27 kohm (inl bench at
fast, ``signoff sim`` on snapshots), against at most 55. The window grew
with the resistor to 1.24 ns at fast and 1.69 ns at slow_hot_low with
27 kohm. Windows that long merged at -8 ns as well as at -9 ns at slow, so
both points carried the same charge: the wide bench at slow read -3.66 fC
as its smallest step with 27 kohm, -3.14 fC with 24 kohm and +0.07 fC with
22 kohm (extracted). The sign-off run of commit c472bdf (27 kohm) also gave
523.6 uW at tt against 500, of which 351.9 uW in the core (block power
bench, extracted), and 520.5 uW with 22 kohm. On the schematic the block
power bench gave 297.2 uW in the core against 279.5 uW without the short
reset (``signoff sim sweeps/drumcp.toml power_split --corner tt
--schematic``), of which 20.1 uW in the stretch cell alone: 6.3 uW through
the trip PMOS while the weak NMOS pulled against it, 4.7 uW charging the
ramp and 9.1 uW in the NAND and its three inverters, whose slow inputs also
drew crossbar current (split by a supply source for each device group in
an exploratory copy of that bench).

7.10 Slow restoring path after the trip
---------------------------------------

The NAND of ramp and the trip took the slow ramp as an input, and stretch
fell four stages after the trip. Two inverters after the trip now restore
it, and stretch rises through the trip PMOS as ramp falls, three stages
after ramp as before. With the same 22 kohm the window at zero phase fell
from 1.04 to 0.75 ns at fast and to 1.08 ns at slow_hot_low, the stretch
cell from 20.1 to 14.9 uW (schematic) and the power at tt from 520.5 to
509.7 uW (power bench, extracted). The inl bench at fast still read
54.67 uA as its largest step, close to the 54.71 uA of the longer
windows of section 7.9, and the wide bench read 38.1 fC as
its smallest step at slow and 31.5 fC at slow_hot_low with no sign error.

7.11 Shorter stretch and faster reset
-------------------------------------

Three changes aimed at a window under 1 ns at slow_hot_low, and each was
dropped. With 18 kohm and a weaker pull-down in the first restoring
inverter the window at slow_hot_low was 0.98 ns, but the inl bench at fast
read 55.32 uA as its largest step. Positive feedback from the restored trip
onto tripped_b, meant to sharpen the trip, slowed the rise of stretch as it
fought the trip PMOS at the start of the overlap, and the window at
slow_hot_low grew to 1.18 ns. A wider reset PMOS in each flip-flop's second
stage (2.5 um in place of 1.5 um) shortened the overlap at slow_hot_low
from 0.30 to 0.26 ns and the window to 1.01 ns, but the short deck read
56.2 uA next to zero at fast. The steps next to zero at slow need a
longer window still (section 7.12), so the window at slow_hot_low stays
above the 1 ns that drumcp architecture, section 8.1, asks for, while the
blind zone there is 0.62 ns and the wide sweep keeps its order.

7.12 Steps next to zero at slow with the shorter window
-------------------------------------------------------

With 22 kohm and the restoring path of section 7.10 the inl bench at slow
read 44.83 uA as its smallest step, just below zero phase, against at
least 45. With 27 and 33 kohm it read 46.00 and 45.98 uA there, and 54.72
and 54.73 uA as the largest step at fast (inl bench, ``signoff sim`` on
snapshots, extracted core). The design keeps 27 kohm. The longer window
costs the wide sweep part of its margin: its smallest step at slow fell
from 38.1 to 16.0 fC, and at slow_hot_low from 31.5 to 11.7 fC, with no
sign error, and the window at zero phase at slow_hot_low is 1.28 ns.

8 Buffer output stage
=====================

The figures of this section are from schematic runs of bias and buf with
the pump on its schematic, unless the drawn core is named. Where no project
bench is named, they come from decks built outside the project on the
buffer bench's run decks, with the buffer in question put in.

8.1 Power over the limit with the short reset
---------------------------------------------

With the short reset and overlap stretch in the circuit, the power bench
read 520.47 uW at tt against 500 (``signoff sim signoff/drumcp.toml power
--corner tt`` on commit 4079d33, drawn core extracted). The buffer took 97.5
uW from vdd (block power bench, schematic, same commit), because its class-A
second stage ran 80 uA in every state so that it could source up to 62.5 uA
in the static steering states and still keep 17.5 uA in its drive device.
The second stage is now class AB. A 1:8 copy of the pull current is taken
out of the 5 uA iload line, and the push device mirrors what is left 1:20,
so both output devices carry 28.5 uA at idle. With 62.5 uA sourced the pull
device keeps 9 to 11 uA, and with 62.5 uA sunk the push device is off. The
buffer now takes 44.4 uW from vdd and 8.2 uW from vddio (``signoff sim
sweeps/drumcp.toml power_split --corner tt --schematic``), the power bench
reads 467.42 uW (drawn core extracted), and the buffer's margin is at least
72.1 deg at every corner and crossing.

8.2 Miller loop through a slow push mirror
------------------------------------------

The first class-AB stage used the load diode's 0.5 um length for the copy
and push mirrors, with a 38.4 um push device, and kept the 9.5 kohm zero
resistor. Its buffer margin was at least 78.0 deg, but the Miller loop,
which now also closes through the push mirror, had 43 deg of margin at idle
at tt, crossing at 30 MHz. That is the return ratio at the Miller
capacitor's stage1 side with the main loop open, which reads 72 to 95 deg
for the class-A stage. At idle the push mirror's diode carries 1.4 uA into
110 fF of push gate, a pole near 30 MHz, and the zero resistor put the pole
of the Miller branch itself at 28 MHz. The copy and push mirrors now have
0.25 um channels (22 fF of push gate) and the zero resistor is 3.2 kohm. The
Miller loop then has 58 to 61 deg at idle at tt and 55.1 deg at least
(fast_cold_high, window 0). Two idle states, at fast and fast_wcs in
window 0, found no operating point in these decks, and their twins at the
other trim read 59.2 deg. The buffer's margin falls to 72.1 deg at least.

8.3 Buffer bench without an operating point
-------------------------------------------

With the short reset in the pump, the buffer bench found no operating point
in some steering states and printed none for them. With the first class-AB
stage these were idle at fast, window 0, and DN on at trim 11 at
typical_wcs in both windows and at fast_wcs in window 0 (``signoff sim`` of
the buffer bench at those corners). The class-A stage lost DN on at trim 11
at typical_wcs in both windows. Dynamic gmin stepping stopped at a fold
near a gmin of 7.1e-6 S (typical_wcs), true gmin and source stepping
failed, and the transient fallback cannot settle a loop closed through 1 GH
and 1 F, so it ended with dum near vdd. The fold moved with any change of
the netlist. A plain resistor in place of the stretch rppd, a 0 V source in
the dum line or a tie on the rppd's thermal node each let one such state
converge and left others failing, and KLU in place of Sparse lost at least
one state in 20 of the 22 runs of the corners and crossings.

The bench now keeps the loop closed through a 0 V source at inn, so the
transient fallback can reach the operating point. It solves the open-loop
gain with dum unloaded, which the choke and capacitor gave, from one ac run
with a voltage injected at inn and one with a current injected into dum.
On the class-A stage it reads the same margins as before at every state
where the former bench converged, 60.74 to 65.67 deg at tt, 61.46 to
66.40 deg at slow and 59.07 to 63.77 deg at fast. The idle state at
slow_bcs, window 1, then failed in the transient fallback as well, because
the first iteration from zero drove the reference diode's gate so far
below ground that the transistor model returned no number. A nodeset of
0.4 V on that gate starts it inside the supply. With both changes every
state of every corner and crossing has its margin, for the class-A stage
and the class-AB stage alike. The nodeset alone, with the choke and
capacitor kept, still left three runs without a margin.

The fold comes from the keepers of the pump's steering chains, each a weak
NMOS on d1 gated by d2, which latch d1 against its NOR. With both keepers
taken out, gmin stepping completed in every failing state tried (the
buffer bench at fast and typical_wcs and the startup bench's operating
point at fast_cold_high). With the class-AB stage the startup bench finds
no operating point at full supply at fast_cold_high, where its transient
fallback also stops at the reference diode's gate, so that crossing has
no figure (``signoff sim crossings/drumcp.toml startup --corner
fast_cold_high``). The class-A stage finds one there, and with the
class-AB stage both ramps settle with dum within 0.22 mV of vctrl. The
circuits of commit f912580, with the cut gates of section 9.6, find an
operating point there, and the startup bench is met at every crossing
(crossings document, section 2); why the cut gates change that has not
been probed.

9 Charge near a whole period
============================

The figures of this section come from ``signoff sim`` runs of the named
project benches on snapshots of the netlists, drawn core extracted and the
other blocks on their schematics. Where no project bench is named they come
from decks outside the project on the same netlists: the short deck of
section 7, a probe deck that saves the steering nodes at fixed phases, and
walk decks that hold each phase near a whole period in 0.1 ns steps.

9.1 Charge flat from 8.5 to 9 ns at slow
----------------------------------------

The wide bench, walked out from 8 to 9 ns in 0.5 ns steps and back to
8.5 ns on each side, read -3.05 fC as its smallest step at slow_hot_low
and -1.06 fC at slow on the circuits of commit f14fec1. At slow_hot_low
+8.5 ns read 430.66 fC from below and 428.54 fC from above, and +9 ns
427.60 fC. The stretched window ran into the leading side's next pulse.
That side's d1 never rose, so its windows merged and the output took its
current for the whole cycle, while the lagging window kept the length of
the overlap and the stretch. The charge was therefore Icp T less a fixed
lagging charge. The earlier wide bench stepped from 8 ns straight to 9 ns
and held each point for two cycles, so it sampled on either side of the
flat part. The fix, after the attempts of sections 9.2 to 9.5, is a cut
that ends the stretch for a chain when the other side's input rises while
the stretch runs (section 9.6).

9.2 Cut that delayed the lagging window
---------------------------------------

The first cut was a PMOS beside each chain's stretch PMOS, gated by an
inverter of the other side's steering input. It conducted all through the
leading pulse, so the lagging chain's first stage fell only once its held
copy rose: at slow and +1 ns the lagging d1 fell 431 ps after its steering
input against 248 ps for the leading d1 (probe deck). The wide bench read
7.23 fC at slow_hot_low, but the charge at +1 ns was 59.70 fC there against
50.23 fC, and 64.55 fC at slow against 50.99 fC.

9.3 Cut enabled by the chain's own d3
-------------------------------------

A second PMOS in series, gated by d3 and standing in for the d3 tap load,
kept the cut off until the chain's own window was on, and the inverter
moved into the stretch cell on the overlap input. The wide bench read
5.25 fC at slow_hot_low and 3.10 fC at slow, and the inl bench at slow
48.28 to 54.64 uA, but the inl bench at fast read 58.66 uA as its largest
step against at most 55 (54.69 uA before).

9.4 Cut enabled by the stretch two stages late
----------------------------------------------

A single cut PMOS a chain, gated by a NAND of the other side's overlap
input and the stretch two stages late, both NANDs in the stretch cell. The
cut ended the lagging window 234 ps after the next edge at slow_hot_low,
as fast as the stretch itself (probe deck), and the inl bench at slow read
48.66 to 53.89 uA, but at fast 56.99 uA. With the NANDs alone the inl
bench at fast read 55.12 uA and with the cut PMOS alone, gated off, 55.04
uA. Together they moved the tracks of the steering inputs, whose wiring
grew from 8.89 to 11.0 fF (extraction), and the step just above zero at
fast follows the load on those inputs: a NAND on the steering input
itself gave 62.29 uA on the short deck.

9.5 One cut at the stretch output
---------------------------------

The cut was then made once for both chains, in the stretch cell, which
pulled stretch low whenever either input was high once the stretch had
run for four stages. The short deck at fast read 54.67 uA as its largest
step, but the lagging d1 rose 0.46 ns after the next edge at slow_hot_low
(probe deck), and the wide bench at slow read -0.82 fC.

9.6 Cut of section 9.4 with stronger steering inverters
-------------------------------------------------------

The cut of section 9.4 is kept, and the detector's steering inverters are
widened so that their wiring sets less of the window start. On the short
deck the largest step at fast and the smallest at slow read 55.91 and
48.15 uA with inverters of 1.8/0.9 um, 55.05 and 47.52 uA with 2.5/1.25 um,
54.65 and 47.01 uA with 3/1.5 um, 54.39 and 46.63 uA with 3.5/1.75 um and
54.25 and 46.30 uA with 4/2 um, against 54.54 and 45.70 uA on the circuits
of commit f14fec1. The wider inverters load the second stages, and the
blind bench at slow read 0.650, 0.661 and 0.671 ns with the last three,
against 0.618 ns. The design uses 3.5/1.75 um.

In the CI run of commit f912580 the wide bench reads 3.438, 3.367 and 8.758
fC as its smallest step at tt, slow and fast, and at the eight crossings of
the ranges it keeps its sign with 2.91 to 15.36 fC (crossings document,
section 2). The inl bench there reads 46.78 uA as the smallest step at slow
and 54.57 uA as the largest at fast, against 45.95 and 54.69 uA in the CI
run of commit f14fec1, and the blind bench 0.4257, 0.661 and 0.3002 ns at
tt, slow and fast, against 0.3989, 0.6176 and 0.2823 ns. The power at tt
rose from 461.7 to 479.0 uW with the wider inverters and the cut gates.
The two listed misses do not grow: the noise bench reads 21.89, 20.82 and
22.61 pA/rtHz as before, and ``make charge-zero-mc`` reads a mean of
-0.050 fC and a sigma of 0.821 fC over its 40 samples, 10 of them outside
1 fC, against +0.029 fC, 0.963 fC and 10 samples on the circuits of
commit f14fec1 (both mismatch runs outside CI, drawn core extracted).

9.7 Flat charge between the wide bench's points
-----------------------------------------------

The walk deck holds each phase from 8.0 to 9.0 ns in 0.1 ns steps for ten
cycles, and a longer one each phase from 8.4 to 9.0 ns for thirty cycles;
both take the mean of the last five. On the circuits of commit f912580 they
find the charge flat or falling over a few tenths of a nanosecond on each
side, where the points compared moved by less than 0.1 fC a cycle. At
slow_hot_low (ten cycles) they read 419.23, 419.09, 418.84 and 418.65 fC
from +8.2 to +8.5 ns, and -417.25, -417.46 and -417.48 fC from -8.5 to
-8.3 ns. At slow (ten cycles) they read 423.13, 423.04, 423.09, 423.06 and
422.88 fC from +8.3 to +8.7 ns, and -421.36, -421.47, -421.60, -421.60 and
-421.65 fC from -8.7 to -8.3 ns. At tt (thirty cycles) they read 447.19
and 446.88 fC at +8.7 and +8.8 ns, and -443.99 and -444.48 fC at -8.8 and
-8.7 ns. At fast (thirty cycles) they read 464.71 and 464.08 fC at +8.8
and +8.9 ns, and -459.01 and -459.44 fC at -8.9 and -8.8 ns. The largest
fall between neighbouring points is 0.63 fC, from +8.8 to +8.9 ns at fast.
The wide bench's points at 8, 8.5 and 9 ns keep their order at every
corner. With ten cycles a point some points at tt and fast still moved by
up to 1.4 fC a cycle, so those corners were walked again with thirty.

The probe deck at slow_hot_low shows the cause. At +8.4 ns the stretch
falls 0.05 ns after the next reference edge, and the leading side's next
pulse reaches its steering input 0.17 ns after that edge, before that
side's d1 has risen, so its windows merge. The stretch two stages late
falls 0.25 ns after the edge, too soon for the cut's NAND to fall, so the
lagging d1 rises 0.19 ns after the edge, at the stretch's own end, and the
charge is Icp T less a lagging window that no longer shortens with the
phase. At +8.8 ns the cut falls 0.30 ns after the edge and the lagging d1
rises at 0.46 ns, 0.02 ns after the stretch falls. This flat part is on
the pending list.

9.8 Operating points of the held states at fast_cold_high
---------------------------------------------------------

With the cut gates in the pump the buffer bench found no operating point
in its DN state at trim 01 at fast_cold_high, window 0, the regulator
bench none at all there, and the drive bench none for its run under the
lines' mean load at slow_cold_high: gmin and source stepping failed, and
the transient fallback failed too, although the circuits of commit
f14fec1 found all three (72.105 deg; 66.88 and 75.62 deg; 51.36 and
50.66 uA). Some nodes have no DC path in these states, the inner nodes of
the cut NANDs among them. With 1 Tohm from every node to ground
(``.option rshunt=1e12`` in the three benches, commit 79173c2) they
converge to 72.105 deg, to 66.88 and 75.62 deg and to 51.37 and 50.69 uA.
The buffer and regulator benches read the same figures at tt, slow and
fast as before to four digits, the drive bench moves by less than 0.005 uA,
and all three are met at all eight crossings.
