* blind bench: blind zone of the phase detector
* =============================================================================
* blind.sp    phase detector ready again after the later edge
* =============================================================================
* 21 reference cycles of 10 ns (three at zero phase, then each side held
* 1.5 ns short of a whole period, -8.5 ns and +8.5 ns), stop at 215 ns. The
* post reads blind.dat and times the flip-flop of the earlier clock from the
* later edge until its output has fallen and its first stage is precharged.

.include cells/drumcp.spice
.include benches/frame.spice
.include benches/stimulus.spice

* clocks, 50 ps edges
Xclocks  ref_source div_source 0  blind_clocks

* output held at vdd/2 with the VCO load
Vhold    vctrl  0  {vdd/2}

* supplies, 50 ohm clock sources, reference current, trim 01 and VCO load
Xframe   ref_source div_source ref div iref trim0 trim1 vctrl vdd vddio  clocked

Xdut     ref div trim0 trim1 iref vctrl vdd vddio 0  drumcp

* The figure is an edge time, so the default charge tolerance serves.
.option chgtol=1e-14

* TSPC nodes have no DC path at the operating point
.ic v(xdut.xcore.up) = 0 v(xdut.xcore.dn) = 0 v(xdut.xcore.up_drive) = 0 v(xdut.xcore.dn_drive) = 0
+    v(xdut.xcore.up_overlap) = 0 v(xdut.xcore.dn_overlap) = 0

.control
* The first stages are named xpfd.first_up on the schematic and xpfd_first_up
* in the extracted core. Only the names that exist are kept, and the post
* requires exactly one of each.
save v(ref) v(div) v(xdut.xcore.up) v(xdut.xcore.dn)
+    v(xdut.xcore.xpfd.first_up) v(xdut.xcore.xpfd.first_dn)
+    v(xdut.xcore.xpfd_first_up) v(xdut.xcore.xpfd_first_dn)
tran 20p 215n
set wr_vecnames
set wr_singlescale
wrdata blind.dat all
let points = length(time)
echo "tran_points = $&points"
rusage time
.endc

.end
