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
