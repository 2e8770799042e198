* freq bench: frequency detection with the divided clock 20 % off
* =============================================================================
* freq.sp    frequency detection at fref with div at ratio x fref
* =============================================================================
* 12 reference cycles after a 5 ns start (2 warm-up, then 10 measured, two
* whole beats of a clock 20 % off), stop at 5 ns + 12 / fref. The post reads
* freq.dat. fref and ratio come from the row.

.include cells/drumcp.spice
.include benches/frame.spice

* free-running clocks, 50 ps edges
Vref_source  ref_source 0  PULSE(0 {vdd} {5n - 25p} 50p 50p {0.5 / fref - 50p} {1 / fref})
Vdiv_source  div_source 0  PULSE(0 {vdd} {5n + 0.2 / fref - 25p} 50p 50p {0.5 / (ratio * fref) - 50p} {1 / (ratio * fref)})

* output held at vdd/2 with the VCO load
Vhold    vctrl  0  {vdd/2}

* supplies, 50 ohm clock sources, reference current, trim 01 and VCO load
Xframe   ref_source div_source ref div iref trim0 trim1 vctrl vdd vddio  clocked

Xdut     ref div trim0 trim1 iref vctrl vdd vddio 0  drumcp

* The figures are signs and ratios, so the default charge tolerance serves.
.option chgtol=1e-14

* TSPC nodes have no DC path at the operating point
.ic v(xdut.xcore.up) = 0 v(xdut.xcore.dn) = 0 v(xdut.xcore.up_drive) = 0 v(xdut.xcore.dn_drive) = 0
+    v(xdut.xcore.up_overlap) = 0 v(xdut.xcore.dn_overlap) = 0
.tran 50p {5n + 12 / fref}

.control
save v(ref) v(div) i(vhold)
run
wrdata freq.dat v(ref) v(div) i(vhold)
let points = length(time)
echo "tran_points = $&points"
rusage time
.endc

.end
