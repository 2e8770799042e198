* buffer bench: phase margin of buf with the pump's dummy branch
* =============================================================================
* buffer.sp    buffer loop gain in every steering state
* =============================================================================
* The loop is opened at inn by a 1 GH choke and a 1 F coupling capacitor,
* so the operating point is the closed unity-gain loop. Each case first
* prints its state from the pump's cascode gates and the trim pin, 1 when
* the requested source is steered as intended.

.param sel_up=0 sel_dn=0 sel_trim1=0

* supplies
Vvdd     vdd    0  {vdd}
Vvddio   vddio  0  {vddio}

* reference current from a PMOS source on vdd
Xiref    iref   vdd  reference

* steering and trim, held through resistors
Vup      up_source  0  {sel_up*vdd}
Vdn      dn_source  0  {sel_dn*vdd}
Rup      up_source  up  10k
Rdn      dn_source  dn  10k
Vtrim0   trim0  0  {vdd}
Vtrim1   trim1  0  {sel_trim1*vdd}

* output at the window end
Vhold    vctrl  0  {0.4 + window*(vdd - 0.8)}

* loop break
Lbreak   dum    inn  1G
Cbreak   inn    drive  1
Vdrive   drive  0  dc 0 ac 1

* pump alone, so its steering state can be held
.include cells/cp.spice
.include benches/frame.spice
Xpump    up dn vctrl dum ibp vcn vcp trim0 trim1 vdd 0  cp
Xbias    iref ibp vcn vcp iogate iload vdd vddio 0        bias
Xbuf     vctrl inn dum iogate iload vdd vddio 0           buf

.control
save v(dum) v(inn) v(trim1) v(vdd) v(xpump.gate_up_out) v(xpump.gate_up_dum) v(xpump.gate_dn_out) v(xpump.gate_dn_dum)

* idle, trim 01
alterparam sel_up = 0
alterparam sel_dn = 0
alterparam sel_trim1 = 0
reset
op
let state = (v(xpump.gate_up_dum) lt v(xpump.gate_up_out)) * (v(xpump.gate_dn_dum) gt v(xpump.gate_dn_out)) * (v(trim1) lt v(vdd)/2)
echo "state_idle_t01 = $&state"
ac dec 40 1k 1g
let loop_db = db(-v(dum)/v(inn))
let loop_deg = 180/pi*cph(-v(dum)/v(inn))
meas ac ugf when loop_db=0
meas ac phase find loop_deg at=ugf
let pm = 180 + phase
let ugf_mhz = ugf/1e6
echo "pm_idle_t01 = $&pm"
echo "ugf_idle_t01_mhz = $&ugf_mhz"
set pm1 = "$&pm"
set ugf1 = "$&ugf_mhz"

* UP on, trim 01
alterparam sel_up = 1
alterparam sel_dn = 0
alterparam sel_trim1 = 0
reset
op
let state = (v(xpump.gate_up_out) lt v(xpump.gate_up_dum)) * (v(xpump.gate_dn_dum) gt v(xpump.gate_dn_out)) * (v(trim1) lt v(vdd)/2)
echo "state_up_t01 = $&state"
ac dec 40 1k 1g
let loop_db = db(-v(dum)/v(inn))
let loop_deg = 180/pi*cph(-v(dum)/v(inn))
meas ac ugf when loop_db=0
meas ac phase find loop_deg at=ugf
let pm = 180 + phase
let ugf_mhz = ugf/1e6
echo "pm_up_t01 = $&pm"
echo "ugf_up_t01_mhz = $&ugf_mhz"
set pm2 = "$&pm"
set ugf2 = "$&ugf_mhz"

* DN on, trim 01
alterparam sel_up = 0
alterparam sel_dn = 1
alterparam sel_trim1 = 0
reset
op
let state = (v(xpump.gate_dn_out) gt v(xpump.gate_dn_dum)) * (v(xpump.gate_up_dum) lt v(xpump.gate_up_out)) * (v(trim1) lt v(vdd)/2)
echo "state_dn_t01 = $&state"
ac dec 40 1k 1g
let loop_db = db(-v(dum)/v(inn))
let loop_deg = 180/pi*cph(-v(dum)/v(inn))
meas ac ugf when loop_db=0
meas ac phase find loop_deg at=ugf
let pm = 180 + phase
let ugf_mhz = ugf/1e6
echo "pm_dn_t01 = $&pm"
echo "ugf_dn_t01_mhz = $&ugf_mhz"
set pm3 = "$&pm"
set ugf3 = "$&ugf_mhz"

* idle, trim 11
alterparam sel_up = 0
alterparam sel_dn = 0
alterparam sel_trim1 = 1
reset
op
let state = (v(xpump.gate_up_dum) lt v(xpump.gate_up_out)) * (v(xpump.gate_dn_dum) gt v(xpump.gate_dn_out)) * (v(trim1) gt v(vdd)/2)
echo "state_idle_t11 = $&state"
ac dec 40 1k 1g
let loop_db = db(-v(dum)/v(inn))
let loop_deg = 180/pi*cph(-v(dum)/v(inn))
meas ac ugf when loop_db=0
meas ac phase find loop_deg at=ugf
let pm = 180 + phase
let ugf_mhz = ugf/1e6
echo "pm_idle_t11 = $&pm"
echo "ugf_idle_t11_mhz = $&ugf_mhz"
set pm4 = "$&pm"
set ugf4 = "$&ugf_mhz"

* UP on, trim 11
alterparam sel_up = 1
alterparam sel_dn = 0
alterparam sel_trim1 = 1
reset
op
let state = (v(xpump.gate_up_out) lt v(xpump.gate_up_dum)) * (v(xpump.gate_dn_dum) gt v(xpump.gate_dn_out)) * (v(trim1) gt v(vdd)/2)
echo "state_up_t11 = $&state"
ac dec 40 1k 1g
let loop_db = db(-v(dum)/v(inn))
let loop_deg = 180/pi*cph(-v(dum)/v(inn))
meas ac ugf when loop_db=0
meas ac phase find loop_deg at=ugf
let pm = 180 + phase
let ugf_mhz = ugf/1e6
echo "pm_up_t11 = $&pm"
echo "ugf_up_t11_mhz = $&ugf_mhz"
set pm5 = "$&pm"
set ugf5 = "$&ugf_mhz"

* DN on, trim 11
alterparam sel_up = 0
alterparam sel_dn = 1
alterparam sel_trim1 = 1
reset
op
let state = (v(xpump.gate_dn_out) gt v(xpump.gate_dn_dum)) * (v(xpump.gate_up_dum) lt v(xpump.gate_up_out)) * (v(trim1) gt v(vdd)/2)
echo "state_dn_t11 = $&state"
ac dec 40 1k 1g
let loop_db = db(-v(dum)/v(inn))
let loop_deg = 180/pi*cph(-v(dum)/v(inn))
meas ac ugf when loop_db=0
meas ac phase find loop_deg at=ugf
let pm = 180 + phase
let ugf_mhz = ugf/1e6
echo "pm_dn_t11 = $&pm"
echo "ugf_dn_t11_mhz = $&ugf_mhz"
set pm6 = "$&pm"
set ugf6 = "$&ugf_mhz"

* worst case
compose margins values $pm1 $pm2 $pm3 $pm4 $pm5 $pm6
compose crossings values $ugf1 $ugf2 $ugf3 $ugf4 $ugf5 $ugf6
let pm_worst = vecmin(margins)
let ugf_low = vecmin(crossings)
echo "pm_deg = $&pm_worst"
echo "ugf_mhz = $&ugf_low"
rusage time
.endc

.end
