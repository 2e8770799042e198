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
added charge that depended on the width.

3 Bias
======

3.1 Source followers could not carry the driver current
-------------------------------------------------------

Plain followers on vcn and vcp with 30 uA standing moved by -22 mV and
+33 mV under a 30 uA load at tt, against 20 mV. A PMOS follower on vcp cannot
work at slow, where vcp is about 0.46 V and its gate would have to go below
ground. Both lines are now regulated by hv error amplifiers on vddio.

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
currents of the line regulators.
