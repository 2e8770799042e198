* wide bench: sign and monotonic charge over +-9 ns
* =============================================================================
* wide.sp    sign and monotonic charge over +-9 ns
* =============================================================================
* 99 reference cycles of 10 ns, the first 15 at zero phase, stop at 995 ns.
* Within +-7 ns each point is entered from zero phase. Each side beyond is
* walked 8, 8.5, 9 and 8.5 ns out, so 8.5 ns is reached from both sides.
* Every point is held for two cycles and measured in the second, and no
* cycle of the divided clock is shorter than 8 ns. The post reads wide.dat.

.include cells/drumcp.spice
.include benches/frame.spice
.include benches/stimulus.spice

* clocks, 50 ps edges
Xclocks  ref_source div_source 0  wide_clocks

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

.control
save v(ref) v(div) i(vhold)
tran 50p 995n
wrdata wide.dat v(ref) v(div) i(vhold)
let points = length(time)
echo "tran_points = $&points"
rusage time
.endc

.end
