* wide bench: sign and monotonic charge over +-9 ns
* =============================================================================
* wide.sp    sign and monotonic charge over +-9 ns
* =============================================================================
* 104 reference cycles of 10 ns (15 warm-up, then 19 points, each entered
* from zero phase and left again at no more than 2 ns a cycle, held for two
* cycles and measured in the second), stop at 1045 ns. The post reads
* wide.dat.

.include cells/drumcp.spice
.include benches/stimulus.spice

* supplies
Vvdd    vdd    0  {vdd}
Vvddio  vddio  0  {vddio}

* clocks through 50 ohm, 50 ps edges
Xclocks  ref_source div_source 0  wide_clocks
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

.option chgtol=1e-16

* TSPC nodes have no DC path at the operating point
.ic v(xdut.xcore.up) = 0 v(xdut.xcore.dn) = 0

.control
save v(ref) v(div) i(vhold)
tran 50p 1045n
wrdata wide.dat v(ref) v(div) i(vhold)
let points = length(time)
echo "tran_points = $&points"
rusage time
.endc

.end
