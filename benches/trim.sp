* trim bench: core gain at one trim code
* =============================================================================
* trim.sp    gain of the whole circuit at one trim code
* =============================================================================
* The code (0 to 3, trim1 trim0) comes from the row. Each phase is its own
* run of 5.5 reference cycles of 10 ns, and the charge into the held output
* is taken over the fifth cycle, from 3 ns before its reference edge.

.include cells/drumcp.spice
.include benches/frame.spice

.param phase=0

* clocks, 50 ps edges
Vref_source  ref_source 0  PULSE(0 {vdd} 4.975n 50p 50p 4.95n 10n)
Vdiv_source  div_source 0  PULSE(0 {vdd} {4.975n + phase} 50p 50p 4.95n 10n)

* supplies, 50 ohm clock sources, reference current, trim code and VCO load
Vvdd     vdd         0    {vdd}
Vvddio   vddio       0    {vddio}
Rref     ref_source  ref  50
Rdiv     div_source  div  50
Xiref    iref        vdd  reference
Vtrim0   trim0       0    {vdd * (code - 2 * floor(code / 2))}
Vtrim1   trim1       0    {vdd * floor(code / 2)}
XCvco    vctrl       0    cap_cmim w=18u l=18u

* output held at vdd/2
Vhold    vctrl  0  {vdd/2}

Xdut     ref div trim0 trim1 iref vctrl vdd vddio 0  drumcp

.option chgtol=1e-16

* TSPC nodes have no DC path at the operating point
.ic v(xdut.xcore.up) = 0 v(xdut.xcore.dn) = 0 v(xdut.xcore.up_drive) = 0 v(xdut.xcore.dn_drive) = 0
+    v(xdut.xcore.up_overlap) = 0 v(xdut.xcore.dn_overlap) = 0

.tran 50p 55n

.control
save i(vhold)

alterparam phase = -1n
reset
run
meas tran q_early integ i(vhold) from=42n to=52n
let early_fc = q_early * 1e15
set early_fc = "$&early_fc"

alterparam phase = 1n
reset
run
meas tran q_late integ i(vhold) from=42n to=52n
let late_fc = q_late * 1e15
set late_fc = "$&late_fc"

let gain_ua = ($late_fc - $early_fc) / 2
echo "gain_ua = $&gain_ua"
rusage time
.endc

.end
