* lock bench: whole circuit in a loop with a bench VCO
* =============================================================================
* lock.sp    closed loop with a bench VCO at the divided frequency
* =============================================================================
* 45 reference cycles of 10 ns after a 5 ns start, stop at 455 ns. The VCO
* starts 0.2 % slow with vctrl 48 mV above vdd/2 and must pull in by itself.
* The phase settles with a time constant of about 13 cycles. Its largest
* error over cycles 25 to 45 is within 2 ps of that over cycles 40 to 60 at
* tt, slow and fast, so the post reads lock.dat and takes the phase error
* over the last 20 of 45 cycles.

.include cells/drumcp.spice
.include benches/frame.spice

* reference clock, 50 ps edges
Vref_source  ref_source 0  PULSE(0 {vdd} 4.975n 50p 50p 4.95n 10n)

* bench VCO, 95 MHz at vdd/2 and 100 MHz/V
Bvco_control  vco_control 0  V = v(vctrl) - {vdd / 2}
Avco          vco_control vco_digital  vco
Adac          [vco_digital] [div_source]  vco_bridge
.model vco d_osc(cntl_array = [-0.9 1.0] freq_array = [5e6 195e6]
+                duty_cycle = 0.5 init_phase = 0 rise_delay = 1e-12 fall_delay = 1e-12)
.model vco_bridge dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50e-12 t_fall = 50e-12)

* supplies, 50 ohm clock sources, reference current, trim 01 and VCO load
Xframe   ref_source div_source ref div iref trim0 trim1 vctrl vdd vddio  clocked

Xdut     ref div trim0 trim1 iref vctrl vdd vddio 0  drumcp

* TSPC nodes have no DC path at the operating point, and the loop starts 0.2 % slow
.ic v(vctrl) = {vdd / 2 + 0.048} v(xdut.xlf.zero) = {vdd / 2 + 0.048}
.ic v(xdut.xcore.up) = 0 v(xdut.xcore.dn) = 0 v(xdut.xcore.up_drive) = 0 v(xdut.xcore.dn_drive) = 0
+    v(xdut.xcore.up_overlap) = 0 v(xdut.xcore.dn_overlap) = 0
* The figure comes from edge times, so the default charge tolerance serves.
.option chgtol=1e-14

.control
save v(ref) v(div) v(vctrl)
tran 50p 455n
wrdata lock.dat v(ref) v(div) v(vctrl)
let points = length(time)
echo "tran_points = $&points"
rusage time
.endc

.end
