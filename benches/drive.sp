* drive bench: UP and DN current at 200 MHz with the clocks running
* =============================================================================
* drive.sp    UP and DN current at 200 MHz
* =============================================================================
* 30 reference cycles of 5 ns (15 at zero phase, then 5 each at 0, +1 and
* -1 ns), stop at 155 ns. The post reads drive.dat, and the shift of each
* line is taken from the operating point without the drivers' load.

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

* line hold and load
* The drivers draw their gate charge from vcn and vcp, and that load takes
* more than ten cycles to settle once the clocks start. Left to the
* regulators, the lines dip by up to 17 mV at tt and take about 300 ns to
* recover. A run of 15 cycles with both lines held finds the mean load of
* its last three cycles. The clocked run draws that load from each line
* from the operating point on, so the regulators already carry it, and
* holds both lines for the same 15 cycles. Hold and load are removed
* together 1 ns before the 16th edge, in the quiet part of the cycle.
Rforce_n  xdut.vcn  force_n  1e12              $ 1 ohm while held
Rforce_p  xdut.vcp  force_p  1e12              $ 1 ohm while held
Vforce_n  force_n   0        0
Vforce_p  force_p   0        0
Gload_n   xdut.vcn  0        load_on  0  0     $ mean load in A/V, set by the held run
Gload_p   xdut.vcp  0        load_on  0  0     $ mean load in A/V, set by the held run
Vload_on  load_on   0        1

.option chgtol=1e-16

* Some nodes have no DC path at the operating point, the inner nodes of the
* pump's cut NANDs among them. 1 Tohm from every node to ground, 1.3 pA at
* 1.32 V, gives each one, and the operating point is then found at ss,
* 1.32 V, -40 C, where gmin and source stepping otherwise failed.
.option rshunt=1e12

* TSPC nodes have no DC path at the operating point
.ic v(xdut.xcore.up) = 0 v(xdut.xcore.dn) = 0 v(xdut.xcore.up_drive) = 0 v(xdut.xcore.dn_drive) = 0
+    v(xdut.xcore.up_overlap) = 0 v(xdut.xcore.dn_overlap) = 0

.control
save v(ref) v(div) i(vhold) v(xdut.vcn) v(xdut.vcp) i(vforce_n) i(vforce_p)

* lines without load, before the first edge
tran 50p 1n
let vcn_op = v(xdut.vcn)[0]
let vcp_op = v(xdut.vcp)[0]
set vcn_idle = "$&vcn_op"
set vcp_idle = "$&vcp_op"

* mean load over cycles 13 to 15, lines held
* Only the mean is kept, so the simulator's default charge tolerance serves.
alter vforce_n dc = $&vcn_op
alter vforce_p dc = $&vcp_op
alter rforce_n resistance = 1
alter rforce_p resistance = 1
option chgtol=1e-14
tran 50p 79n
meas tran force_n avg i(vforce_n) from=64n to=79n
meas tran force_p avg i(vforce_p) from=64n to=79n
let load_n = -force_n
let load_p = -force_p
let vcn_load = load_n * 1e6
let vcp_load = load_p * 1e6
set vcn_load_ua = "$&vcn_load"
set vcp_load_ua = "$&vcp_load"

* lines under that load, before the first edge
alter gload_n gain = $&load_n
alter gload_p gain = $&load_p
alter rforce_n resistance = 1e12
alter rforce_p resistance = 1e12
option chgtol=1e-16
tran 50p 1n
let vcn_loaded = v(xdut.vcn)[0]
let vcp_loaded = v(xdut.vcp)[0]

* clocked run, lines held and loaded up to 1 ns before the 16th edge
alter vforce_n dc = $&vcn_loaded
alter vforce_p dc = $&vcp_loaded
alter rforce_n resistance = 1
alter rforce_p resistance = 1
stop when time > 79n
tran 50p 155n
alter rforce_n resistance = 1e12
alter rforce_p resistance = 1e12
alter gload_n gain = 0
alter gload_p gain = 0
delete all
resume
wrdata drive.dat v(ref) v(div) i(vhold)
meas tran vcn_run avg v(xdut.vcn) from=80n to=155n
meas tran vcp_run avg v(xdut.vcp) from=80n to=155n
let vcn_shift = (vcn_run - $vcn_idle) * 1000
let vcp_shift = (vcp_run - $vcp_idle) * 1000
echo "vcn_idle = $vcn_idle"
echo "vcp_idle = $vcp_idle"
echo "vcn_load_ua = $vcn_load_ua"
echo "vcp_load_ua = $vcp_load_ua"
echo "vcn_shift_mv = $&vcn_shift"
echo "vcp_shift_mv = $&vcp_shift"
let points = length(time)
echo "tran_points = $&points"
rusage time
.endc

.end
