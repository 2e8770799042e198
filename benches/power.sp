* power bench: both rails at 100 MHz and zero phase error
* =============================================================================
* power.sp    supply power at 100 MHz, zero phase
* =============================================================================
* 20 reference cycles after a 5 ns start, stop at 205 ns. Power is averaged
* over cycles 10 to 20. The vdd figure includes the 10 uA reference that
* flows into iref.

.include cells/drumcp.spice
.include benches/frame.spice

* equal clocks, 50 ps edges
Vref_source  ref_source 0  PULSE(0 {vdd} 4.975n 50p 50p 4.95n 10n)
Vdiv_source  div_source 0  PULSE(0 {vdd} 4.975n 50p 50p 4.95n 10n)

* output held at vdd/2 with the VCO load
Vhold    vctrl  0  {vdd/2}

* supplies, 50 ohm clock sources, reference current, trim 01 and VCO load
Xframe   ref_source div_source ref div iref trim0 trim1 vctrl vdd vddio  clocked

Xdut     ref div trim0 trim1 iref vctrl vdd vddio 0  drumcp

* TSPC nodes have no DC path at the operating point
.ic v(xdut.xcore.up) = 0 v(xdut.xcore.dn) = 0 v(xdut.xcore.up_drive) = 0 v(xdut.xcore.dn_drive) = 0
+    v(xdut.xcore.up_overlap) = 0 v(xdut.xcore.dn_overlap) = 0

.tran 50p 205n

.control
save i(v.xframe.vvdd) i(v.xframe.vvddio) v(vdd) v(vddio)
run
meas tran vdd_current avg i(v.xframe.vvdd) from=105n to=205n
meas tran vddio_current avg i(v.xframe.vvddio) from=105n to=205n
let vdd_uw = -vdd_current * v(vdd)[0] * 1e6
let vddio_uw = -vddio_current * v(vddio)[0] * 1e6
let total = vdd_uw + vddio_uw
echo "vdd_uw = $&vdd_uw"
echo "vddio_uw = $&vddio_uw"
echo "total_uw = $&total"
rusage time
.endc

.end
