* lock bench: whole circuit in a loop with a bench VCO
* =============================================================================
* lock.sp    closed loop with a bench VCO at the divided frequency
* =============================================================================
* 200 reference cycles of 10 ns after a 5 ns start, stop at 2005 ns. The VCO
* starts 5 % slow with vctrl at vdd/2 and must pull in by itself. The post
* reads lock.dat and takes the phase error over the last 20 cycles.

.include cells/drumcp.spice

* supplies
Vvdd    vdd    0  {vdd}
Vvddio  vddio  0  {vddio}

* reference through 50 ohm, 50 ps edges
Vref_source  ref_source 0  PULSE(0 {vdd} 4.975n 50p 50p 4.95n 10n)
Rref     ref_source ref  50

* reference current from a PMOS source on vdd
* The mirror's diode runs from its own copy of vdd, so the supply figures
* hold only the 10 uA that reaches iref.
Vset     vdd_set 0  {vdd}
Iset     ref_gate 0  10u
XMset    ref_gate ref_gate vdd_set vdd_set  sg13_lv_pmos w=4u l=2u
XMref    iref     ref_gate vdd     vdd      sg13_lv_pmos w=4u l=2u

* default trim 01
Vtrim0   trim0  0  {vdd}
Vtrim1   trim1  0  0

* bench VCO, 95 MHz at vdd/2 and 100 MHz/V, through 50 ohm
Bvco_control  vco_control 0  V = v(vctrl) - {vdd / 2}
Avco          vco_control vco_digital  vco
Adac          [vco_digital] [vco_out]  vco_bridge
Rdiv          vco_out div  50
.model vco d_osc(cntl_array = [-0.9 1.0] freq_array = [5e6 195e6]
+                duty_cycle = 0.5 init_phase = 0 rise_delay = 1e-12 fall_delay = 1e-12)
.model vco_bridge dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50e-12 t_fall = 50e-12)

* VCO input load
XCvco    vctrl  0  cap_cmim w=18u l=18u

Xdut     ref div trim0 trim1 iref vctrl vdd vddio 0  drumcp

* TSPC nodes have no DC path at the operating point, and the loop starts at vdd/2
.ic v(vctrl) = {vdd / 2} v(xdut.xlf.zero) = {vdd / 2}
.ic v(xdut.xcore.up) = 0 v(xdut.xcore.dn) = 0
.option chgtol=1e-16

.control
save v(ref) v(div) v(vctrl)
tran 50p 2005n
wrdata lock.dat v(ref) v(div) v(vctrl)
let points = length(time)
echo "tran_points = $&points"
rusage time
.endc

.end
