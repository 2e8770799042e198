* drive bench: UP and DN current at 200 MHz with the clocks running
* =============================================================================
* drive.sp    UP and DN current at 200 MHz
* =============================================================================
* 75 reference cycles of 5 ns (60 at zero phase for vcn and vcp to settle, then
* 5 each at 0, +1 and -1 ns), stop at 380 ns. The lines settle under the
* drivers' load with a time constant of about 120 ns. The post reads
* drive.dat, and the shift of each line is taken from the operating point.

.include cells/drumcp.spice
.include benches/frame.spice
.include benches/stimulus.spice

* clocks, 50 ps edges
Xclocks  ref_source div_source 0  drive_clocks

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
save v(ref) v(div) i(vhold) v(xdut.vcn) v(xdut.vcp)
tran 50p 380n
wrdata drive.dat v(ref) v(div) i(vhold)
meas tran vcn_idle find v(xdut.vcn) at=1p
meas tran vcp_idle find v(xdut.vcp) at=1p
meas tran vcn_run avg v(xdut.vcn) from=305n to=380n
meas tran vcp_run avg v(xdut.vcp) from=305n to=380n
let vcn_shift = (vcn_run - vcn_idle) * 1000
let vcp_shift = (vcp_run - vcp_idle) * 1000
echo "vcn_shift_mv = $&vcn_shift"
echo "vcp_shift_mv = $&vcp_shift"
let points = length(time)
echo "tran_points = $&points"
rusage time
.endc

.end
