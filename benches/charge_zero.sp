* charge_zero bench: net charge at zero phase after the lines settle
* =============================================================================
* charge_zero.sp    net charge a cycle at zero phase, 100 MHz
* =============================================================================
* 25 reference cycles of 10 ns at zero phase, stop at 255 ns. The post reads
* charge_zero.dat and measures the last cycle and the fifth cycle before it.

.include cells/drumcp.spice
.include benches/frame.spice
.include benches/stimulus.spice

* clocks, 50 ps edges
Xclocks  ref_source div_source 0  charge_zero_clocks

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
tran 50p 255n
wrdata charge_zero.dat v(ref) v(div) i(vhold)
let points = length(time)
echo "tran_points = $&points"
rusage time
.endc

.end
