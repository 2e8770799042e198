=====================
drumcp design review
=====================

1 Findings
==========

The plan was reviewed before any circuit existed by reviewers who had only
the specification, the plan and the locked limits. They worked concrete cases
by hand and found the faults below. A later reading of the plan added R11.
Every finding led to a change of the plan or the circuit, and each is covered
by the run named in the last column. No limit was eased.

The table below lists each finding with its failing case, its severity, the
fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A separate NMOS steering switch at the output potential is barely on at
       ss, 1.08 V, -40 C with the output at 0.4 V, and its drop eats the stack.
     - high
     - Steering by switched cascodes. Each source drives a cascode to out and
       one to dum, whose gates swing between vcn and vss (vcp and vdd).
     - mismatch bench at every corner, printing Vds - Vdsat of every stack
       device at both window ends
   * - R2
     - Vdsat grows with temperature, so a stack sized at 27 C needs 395 to
       470 mV at ff, 1.32 V, 105 C against 400 mV.
     - high
     - Stack budgeted at 105 C from the hot gm/ID tables (source gm/ID 13,
       cascode 22 at 27 C).
     - mismatch bench at the fast corner, both window ends
   * - R3
     - With 6 um2 units the sigma of the UP/DN difference is about 2 %, so
       mean plus 3 sigma exceeds 5 %.
     - high
     - Sigma budgeted at 1.25 %. NMOS unit 31.5 um2, PMOS unit 20.4 um2, the
       two pairs of the difference matched.
     - mismatch_random row with 40 samples, ``make mismatch-300``
   * - R4
     - A class-A 80 uA buffer keeps 17.5 uA while it sinks 62.5 uA of dummy
       current, and its phase margin falls to 28 to 45 degrees.
     - medium-high
     - Second stage raised to 150 uA, then set to 120 uA for the power
       limit (it keeps 57 uA while sourcing 62.5 uA), 3 pF on dum, unity
       gain near 10 MHz. The worst state is UP on at trim 11.
     - buffer bench, worst of idle, UP on and DN on at trims 01 and 11
   * - R5
     - Charge sharing at the steering node as dum droops costs 7 % of a
       100 ps step next to zero phase.
     - medium-high
     - Switched cascodes keep the steering node at one voltage, dum has 3 pF.
     - inl bench steps next to zero phase at slow and fast
   * - R6
     - A 5 fC step must be right within 0.1 fC, and a fixed 1 ps step costs
       about 420k points.
     - medium
     - Charge integrated over a quiet window holding both pulse edges,
       reltol 1e-4, time points and CPU time logged.
     - ``make inl-tight`` compares the CI run with reltol 1e-5 and a 1 ps
       maximum step
   * - R7
     - A buffer with 3 mV offset never comes within 2 mV of vctrl, so the
       start-up figure has no value.
     - medium
     - Settling judged against the final values at a fixed stop time, which
       must match an operating point at full supply. The offset is printed.
     - startup bench, ramp_io 0 and 1, every corner
   * - R8
     - A run cut at 60 % still yields a figure from the part that exists.
     - medium
     - Every bench states its stop time and cycle count, and the measurement
       fails on a short or garbled record.
     - tests of every post script with records cut at 60 % and a garbled
       record
   * - R9
     - With vddio up and vdd ramping, 10 uA flows into iref with nothing to
       sink it, and iref rises to several volts.
     - medium
     - iref comes from a PMOS source on vdd in every bench, and bias
       self-biases from iref alone. The largest lv and hv terminal voltages
       are printed.
     - startup bench, ramp_io 0, every corner
   * - R10
     - A TSPC output node between two off devices leaves UP or DN undefined
       at an operating point.
     - medium
     - Static-state benches use ``cp`` with up and dn held through the
       bench's own resistors, and print the state they measured.
     - buffer, noise and mismatch benches
   * - R11
     - The cascode drivers take about 120 fC a cycle from each of vcn and
       vcp, 12 uA at 100 MHz and 29 uA at 240 MHz. Capacitors cannot carry
       that average, so a weak bias line drifts and the sources leave
       saturation while the static benches still pass.
     - high
     - Source followers moved the lines by more than 20 mV under a 30 uA
       load, so each line is held by an error amplifier driving one output
       device, with a mirror path for current in the other direction and
       2 pF of cap_cmim. The pump in fact draws from vcn and, at slow,
       pushes into vcp (5 to 24 uA at 240 MHz).
     - drive bench: UP and DN current at 200 MHz with clocks running, held
       to the step limits (rows drive_up and drive_dn), and the shift of vcn
       and vcp from the operating point to the running average (18.8 mV on
       vcn and 4.2 mV on vcp at tt, under 2.2 mV at slow and fast)

2 Review of the first whole circuit
===================================

The first whole circuit was reviewed on its schematic runs, one run a case.
The table below lists each finding with its failing case, its severity, the
fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Blind zone at slow. The reset pairs stayed on until the delayed
       copies fell, 1.34 ns after the reference edge at ss, 1.08 V, -40 C,
       so the divided clock's edge 1 ns later was lost at -9 ns (wide_sign
       1 point, wide_monotonic -451 fC). The overlap, timed by inverters,
       grew 1.66 times from fast to slow.
     - high
     - The reset ends on the undelayed fall of the own output, and only
       rising edges are delayed, by an rppd and cap_cmim ramp into a 12 um
       NMOS that turns off against a weak PMOS. The trip follows the NMOS
       threshold, so the overlap is 488, 516 and 596 ps at fast, tt and
       slow, and the detector is ready 0.83 ns after the reference edge at
       slow. wide_sign 0 at every corner in the CI run of commit 29d25a2
       (extracted core). At the crossing slow_hot_low the -9 ns edge was
       still lost on the pump before its UP followers were resized
       (crossings document, section 2).
     - wide bench at every corner and at the crossings
   * - V2
     - Switching charge balanced only at tt: +0.1 fC a cycle at zero phase
       at tt and +4.8 fC at slow, so the loop settled 82 ps off at slow.
       UP's turn-on kick lasted three inverter delays and DN's one.
     - high
     - UP and DN steering logic made identical (a five-stage chain with
       load-matched taps, out request nand(d1, d5), dum request
       nand(d2, d4)), and each cascode gate turns on through a follower
       that stops at its line, so no kick is timed by inverters. On the
       schematic with the earlier kicks, the charge at zero phase was -2.0,
       -2.1 and -1.5 fC at tt, slow and fast and the loop settled 40.8 ps
       off at slow. On the drawn core the UP gates turned on late, and
       UP followers six times the DN followers' width, in wells on their
       sources, bring the charge to -1.25, -0.85 and -1.68 fC at tt, slow
       and fast in the CI run of commit 29d25a2, and the loop settles 25,
       21 and 31 ps off (design failures, sections 2.6 to 2.11). With the
       55 um UP cascodes and the wider DN follower feed of W4 the CI run of
       commit 7257b0a gives -0.48, +0.93 and -0.40 fC, and the loop
       settles within 14 ps at every corner.
     - row charge_zero (inl.charge_zero_fc within 1 fC) and lock at every
       corner
   * - V3
     - Pump current moved with the corner: 48.9, 50.6 and 53.0 uA at slow,
       tt and fast, steps up to 57.8 uA at fast. The trim mirror was not
       cascoded and its input unit was 5 % wider to cancel that at tt only,
       and the ibp sink's short cascode followed the pump's diode.
     - high
     - Every trim unit sits under its own cascode on vcp, with input and
       branch units equal. Every bias sink is a unit with a long cascode on
       a replica level, within -0.4 to +0.7 % of the reference diode at
       every corner and crossing. The NMOS reference cascode near triode at
       fast (design failures, section 2.5) remains.
     - inl and drive at every corner, regulator bench (each sink against
       the reference diode)
   * - V4
     - vcp swung by +-19 mV at ff, -40 C, 1.32 V, 3.6 V after a vddio ramp,
       and no bench showed either line regulator's stability.
     - high
     - Each line has one output device driven by its amplifier and a fixed
       current the other way. A loop-gain bench opens each loop at its sense
       input with the pump in each steering state. Phase margin 70.7 to
       73.2 degrees on vcn and 79.4 to 81.4 on vcp over the corners and
       crossings with the earlier pump, and 67.5 to 73.4 on vcn and 79.6
       to 80.0 on vcp at the corners with the gate followers that conduct
       only around each switch-over (design failures, section 2.9). With
       the vcp standing source at 10 uA (W6) the CI run of commit 7257b0a
       gives 67.4 to 73.4 on vcn and 76.8 to 77.6 on vcp.
     - rows vcn_pm and vcp_pm at every corner, startup at the crossings
   * - V5
     - No operating point with tt transistors and wcs passives: the
       reference diode's cascode took its gate from a level made from the
       reference's own current.
     - medium
     - The reference is a plain diode and every level hangs from it.
     - startup at the passives crossings (typical_wcs, fast_wcs)
   * - V6
     - The startup figure read 0 at every corner (10 us ramp, settling
       counted from its end and clamped).
     - medium
     - Ramp in 1 us, settling from the end of the ramp without a clamp, and
       a line that has not settled 5 us before the end of the run fails.
       Figures from 0.4 to 1.54 us.
     - startup at every corner and crossing
   * - V7
     - measure/startup.py kept its own record reader and netlist parser, six
       clocked benches repeated one frame, and vcn moved by 18.8 mV with the
       clocks running at tt.
     - low
     - The startup figures read their records through the one reader of
       named columns in measure/record.py and take each transistor's
       terminals from ngspice's own expanded listing. The clocked benches
       share benches/frame.spice. The 18.8 mV was read against the average
       of the first 4 ns, which holds the dip of vcn at the first steering
       events after the start, not the operating point. With the earlier
       pump on the schematic, vcn ended 2.2 mV below its operating point
       after 455 ns at tt, still settling with the loop's time constant of
       about 120 ns. The drive bench now reads the shift from the operating
       point after 60 cycles. In the sign-off run of commit 9e0251d
       (extracted core, schematic bias) it reads -3.0, -2.4 and -21.4 mV on
       vcn and +3.6, +4.8 and +5.2 mV on vcp at tt, slow and fast.
     - unit tests of the record reader and of the startup figures, drive
       bench (vcn_shift_mv)
   * - V8
     - The tight inl run stopped at the coincident edges at zero phase.
     - medium
     - Both clocks are written as PWL from the same rounded times. The run
       with reltol 1e-5 and a 1 ps largest step still stops at the same
       instant, also with itl4=100 (design failures, section 4.7), and
       stays on the pending list.
     - ``make inl-tight``

3 Findings on the drawn core and the model
==========================================

The findings below came from comparing runs of the drawn core and of the
model with the transistors, and W4 to W6 from the rows that the CI run of
commit 1d6f006 still missed. The table lists each with its failing case,
its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Two CI runs of one commit (29d25a2 and 315f40e's circuits) drew two
       cores, and the charge at zero phase moved by about 1 fC at every
       corner, so the rows charge_zero and drive_up passed in one run and
       failed in the other.
     - high
     - The drawing's column search sums over sorted nets and compares
       rounded costs, so the core no longer follows Python's hash seed
       (design failures, section 5.8).
     - four drawings with different hash seeds compared polygon by polygon
   * - W2
     - No operating point at ff, -40 C, 1.32 V: the vcp replica's sink took
       its bias from gate_n, which follows vcn while the NMOS reference
       cascode runs in triode, so the lines and replicas formed a positive
       loop.
     - medium
     - The sink takes its bias from ibp (design failures, section 2.10).
     - buffer, regulator and startup at the crossing fast_cold_high
   * - W3
     - The model's zero-phase charge came from eight cycles after the
       operating point, before the lines settled, and the model missed its
       row at slow (3.62 %FS).
     - medium
     - The pulse run holds 24 cycles and reads the last whole one (design
       failures, section 6.1).
     - row model at tt and slow
   * - W4
     - The UP out cascodes were 110 um, with three times the DN cascodes'
       gate charge, and their gate swing reached the output. step_max was
       missed at every corner (59.0 uA at fast), drive_up at fast
       (55.05 uA) and the charge at zero phase at tt and fast.
     - high
     - UP cascodes at 55 um with the drivers kept, and DN follower feed
       switches at 12 um for the charge at zero phase at slow (design
       failures, section 2.13).
     - inl and drive at every corner
   * - W5
     - Halving the UP cascodes raised their gate drive by about 40 mV and
       left the UP source below Vdsat at both window ends at tt and slow
       (down to -17.3 mV), although mismatch_window still passed.
     - medium
     - vcp reference diode at 0.55 um, which splits the UP stack's margin
       between source and cascode (design failures, section 2.13).
     - source and cascode margins of the mismatch bench at every corner
   * - W6
     - The power row was missed at tt (544 uW), with the buffer and the
       bias block's standing currents at 225 uW.
     - high
     - Buffer biased from the bias block's iogate line at 2.5 and 80 uA,
       vcp standing source at 10 uA, and the UP cascodes of W4 (design
       failures, section 4.9).
     - power at tt, block power bench (``make power-split``)

4 Review of the plan for the short reset and the modes
======================================================

The plan for the short reset, the power-down and hold modes, the filtered
source gates and the drawn macro was read by a reviewer who had no part in
it. The table below lists each finding with its failing case, its severity,
the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A 1 Mohm and 10 pF filter on the source gates needs about 70 us for
       DN and 90 us for UP to bring the pump current within 1 % after a
       supply ramp or a release of power-down, against 5 us, and the
       start-up bench stops 20 us after the ramp.
     - high
     - A switch across each filter resistor, closed in power-down and for
       about 2 us after the bias is up, with the out windows held closed
       until it opens.
     - the start-up and wake benches of the filtered source gates, which
       come with the power-down and hold modes and are not built yet
   * - P2
     - At ss, 105 C, 1.08 V the reset stack alone takes about 0.29 ns, so a
       blind zone of 0.55 ns and a pump window of 0.6 ns at fast cannot
       both come from the detector.
     - medium
     - The detector resets through a two-device stack with no delay, and
       the overlap is stretched in the pump by one rppd ramp into a PMOS
       trip (design failures, section 7).
     - row blind_zone at every corner and the blind bench at the eight
       crossings (crossings document)
   * - P3
     - One stretch cell a side puts the random mismatch of two delays, about
       1 fC at 3 sigma, into the charge at zero phase.
     - medium
     - One stretch of the overlap, ORed into both steering chains, so both
       windows end on one edge.
     - row charge_zero at every corner; ``make charge-zero-mc`` on commit
       f912580 reads 10 of 40 samples outside 1 fC (pending list)
   * - P4
     - A drawn bias block closes its sense nets inside the cell, so the
       regulator benches have no loop to open, and benches that hold the
       pump in a static state cannot use the extracted core.
     - medium
     - The bias leaf is drawn with its sense nets on pins and closed in the
       top, and static benches keep the pump's schematic.
     - the regulator bench on the drawn bias leaf, which comes with the
       drawn macro and is not built yet

5 Second review of the whole circuit
====================================

The landed design was run again on a clean clone, read as netlists and
probed at fixed phases on the extracted core at tt, slow and ss, 105 C,
1.08 V. The table below lists each finding with its failing case, its
severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - ``make sim`` on a fresh clone stopped with "there is no file
       build/layout/core.gds", and only .ci/run installed the Python
       packages.
     - high
     - ``make packages`` installs them, .ci/run calls it, and ``make sim``
       and ``make test`` build the stimulus and draw the core first.
     - ``make sim`` on a fresh clone with an empty HOME (README, section 3),
       and .ci/run, which runs ``make test``
   * - X2
     - The detector was ready again 0.96 ns after the later edge at ss,
       105 C, 1.08 V, 37 ps before the next edge at -9 ns.
     - high
     - Short reset in the detector and one overlap stretch in the pump
       (design failures, sections 1.7 and 7), with the buffer's output
       stage made class AB to keep the power row (section 8).
     - rows blind_zone, wide_sign and wide_monotonic at every corner, and
       the blind and wide benches at the eight crossings
   * - X3
     - The buffer and regulator benches measured every steering state into
       the same vectors, so a state whose measurement failed printed the
       previous state's margin.
     - medium
     - One loop over the states, each with its own figures, and a state
       that is not steered as asked or has no crossing prints none, which
       fails the bench.
     - rows buffer_pm, vcn_pm and vcp_pm at every corner; local copies with
       a state held wrong or swept short of its crossing failed (not kept)
   * - X4
     - The 18 trim mirror units lay in two rows of the DN half with no
       stated centroid or dummies.
     - medium
     - One common-centroid row with a dummy at each end, its order stated
       in the drawing script.
     - row gain of the core's configuration at every corner, DRC and both
       LVS runs
   * - X5
     - The core's picture showed a strip in a tenth of the frame with
       labels over it.
     - low
     - The picture is cropped to the core, turned to landscape, drawn in
       the kit's layer colours with the groups named beside it and a scale
       bar.
     - ``make layout``
   * - X6
     - The out cascodes' gate swings put spikes of 200 to 340 uA into the
       output each cycle, and the lock bench's vctrl ripple gave a reference
       spur that no figure reported.
     - medium
     - The lock bench prints the ripple at the reference frequency and the
       spur it gives with the bench VCO's 100 MHz/V, the inl bench prints
       the largest output current at zero phase, and the datasheet gives
       both at every corner.
     - lock and inl at every corner, datasheet section 4
   * - X7
     - Walked out in 0.5 ns steps, charge fell 3.05 fC from +8.5 to +9 ns
       at ss, 105 C, 1.08 V.
     - medium
     - The other side's next pulse cuts the lagging stretch (design
       failures, section 9).
     - wide bench, corners and crossings
