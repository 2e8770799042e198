* power bench: both rails at 100 MHz and zero phase error
* =============================================================================
* power.sp    supply power at 100 MHz, zero phase
* =============================================================================
* 20 reference cycles after a 5 ns start, stop at 205 ns. Power is averaged
* over cycles 10 to 20. The vdd figure includes the 10 uA reference that
* flows into iref.

.include cells/drumcp.spice

* supplies
Vvdd    vdd    0  {vdd}
Vvddio  vddio  0  {vddio}

* equal clocks through 50 ohm, 50 ps edges
Vref_source  ref_source 0  PULSE(0 {vdd} 4.975n 50p 50p 4.95n 10n)
Vdiv_source  div_source 0  PULSE(0 {vdd} 4.975n 50p 50p 4.95n 10n)
Rref     ref_source ref  50
Rdiv     div_source div  50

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

* output held at vdd/2 with the VCO load
Vhold    vctrl  0  {vdd/2}
XCvco    vctrl  0  cap_cmim w=18u l=18u

Xdut     ref div trim0 trim1 iref vctrl vdd vddio 0  drumcp

* TSPC nodes have no DC path at the operating point
.ic v(xdut.xcore.up) = 0 v(xdut.xcore.dn) = 0

.tran 50p 205n

.control
save i(vvdd) i(vvddio) v(vdd) v(vddio)
run
meas tran vdd_current avg i(vvdd) from=105n to=205n
meas tran vddio_current avg i(vvddio) from=105n to=205n
let vdd_uw = -vdd_current * v(vdd)[0] * 1e6
let vddio_uw = -vddio_current * v(vddio)[0] * 1e6
let total = vdd_uw + vddio_uw
echo "vdd_uw = $&vdd_uw"
echo "vddio_uw = $&vddio_uw"
echo "total_uw = $&total"
rusage time
.endc

.end
