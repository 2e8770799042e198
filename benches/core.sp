* core bench: net charge a cycle at -1, 0 and +1 ns
* =============================================================================
* core.sp    core gain from the charge at three phases
* =============================================================================
* Each phase is its own run of 5.5 reference cycles of 10 ns. The charge
* into the held output is taken over the fifth cycle, from 3 ns before its
* reference edge. A positive phase puts the divided clock after the reference.

.include cells/bias.spice
.include cells/buf.spice
.include cells/lf.spice
.include benches/frame.spice

.param phase=0

* clocks, 50 ps edges
Vref_source  ref_source 0  PULSE(0 {vdd} 4.975n 50p 50p 4.95n 10n)
Vdiv_source  div_source 0  PULSE(0 {vdd} {4.975n + phase} 50p 50p 4.95n 10n)

* output held at vdd/2
Vhold    vctrl  0  {vdd/2}

* supplies, 50 ohm clock sources, reference current, trim 01 and VCO load
Xframe   ref_source div_source ref div iref trim0 trim1 vctrl vdd vddio  clocked

Xcore    ref div vctrl dum ibp vcn vcp trim0 trim1 vdd 0  core
Xbias    iref ibp vcn vcp iogate iload vdd vddio 0          bias
Xbuf     vctrl dum dum iogate iload vdd vddio 0             buf
Xlf      vctrl 0                                          lf

.option chgtol=1e-16

* TSPC nodes have no DC path at the operating point
.ic v(xcore.up) = 0 v(xcore.dn) = 0 v(xcore.up_drive) = 0 v(xcore.dn_drive) = 0
+    v(xcore.up_overlap) = 0 v(xcore.dn_overlap) = 0

.tran 50p 55n

.control
save i(vhold)

alterparam phase = -1n
reset
run
meas tran q_early integ i(vhold) from=42n to=52n
let early_fc = q_early * 1e15
set early_fc = "$&early_fc"

alterparam phase = 0
reset
run
meas tran q_zero integ i(vhold) from=42n to=52n
let zero_fc = q_zero * 1e15
set zero_fc = "$&zero_fc"

alterparam phase = 1n
reset
run
meas tran q_late integ i(vhold) from=42n to=52n
let late_fc = q_late * 1e15
set late_fc = "$&late_fc"

let gain_ua = ($late_fc - $early_fc) / 2
echo "charge_early_fc = $early_fc"
echo "charge_zero_fc = $zero_fc"
echo "charge_late_fc = $late_fc"
echo "gain_ua = $&gain_ua"
rusage time
.endc

.end
