* inl bench: net charge over +-2 ns at 100 MHz, 41 points
* =============================================================================
* inl.sp    phase-to-charge transfer over +-2 ns
* =============================================================================
* 87 reference cycles of 10 ns (5 warm-up cycles at -2 ns, then 41 points of
* two cycles), stop at 875 ns. The post reads inl.dat and measures the second
* cycle of each point.

.include cells/drumcp.spice
.include benches/frame.spice
.include benches/stimulus.spice

* clocks, 50 ps edges
Xclocks  ref_source div_source 0  inl_clocks

* output held at vdd/2 with the VCO load
Vhold    vctrl  0  {vdd/2}

* supplies, 50 ohm clock sources, reference current, trim 01 and VCO load
Xframe   ref_source div_source ref div iref trim0 trim1 vctrl vdd vddio  clocked

Xdut     ref div trim0 trim1 iref vctrl vdd vddio 0  drumcp

.option chgtol=1e-16

* TSPC nodes have no DC path at the operating point
.ic v(xdut.xcore.up) = 0 v(xdut.xcore.dn) = 0 v(xdut.xcore.up_drive) = 0 v(xdut.xcore.dn_drive) = 0
+    v(xdut.xcore.up_overlap) = 0 v(xdut.xcore.dn_overlap) = 0

.control
save v(ref) v(div) i(vhold)
tran 50p 875n
wrdata inl.dat v(ref) v(div) i(vhold)
let points = length(time)
echo "tran_points = $&points"
rusage time
.endc

.end
