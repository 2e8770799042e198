* buffer bench: phase margin of buf with the pump's dummy branch
* =============================================================================
* buffer.sp    buffer loop gain in every steering state
* =============================================================================
* The loop is opened at inn by a 1 GH choke and a 1 F coupling capacitor,
* so the operating point is the closed unity-gain loop. Each state first
* prints its steering from the pump's cascode gates and the trim pin, 1 when
* the requested source is steered as intended. Every state starts with no
* plot left, and one whose steering, operating point or crossing fails
* prints none for its own figures and the worst case, because a failed meas
* would otherwise leave another state's value in their place.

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
Xpump    up dn up dn vctrl dum ibp vcn vcp trim0 trim1 vdd 0  cp
Xbias    iref ibp vcn vcp iogate iload vdd vddio 0        bias
Xbuf     vctrl inn dum iogate iload vdd vddio 0           buf

.control
save v(dum) v(inn) v(trim1) v(vdd) v(xpump.gate_up_out) v(xpump.gate_up_dum) v(xpump.gate_dn_out) v(xpump.gate_dn_dum)

* steering states
set names    = ( idle_t01 up_t01 dn_t01 idle_t11 up_t11 dn_t11 )
set up_on    = ( 0        1      0      0        1      0      )
set dn_on    = ( 0        0      1      0        0      1      )
set trim_on  = ( 0        0      0      1        1      1      )

set margin_list = ( )
set crossing_list = ( )
set k = 1

foreach name $names
  alterparam sel_up = $up_on[$k]
  alterparam sel_dn = $dn_on[$k]
  alterparam sel_trim1 = $trim_on[$k]

  * operating point and steering
  destroy all
  reset
  op
  let up_out = v(xpump.gate_up_out) lt v(xpump.gate_up_dum)
  let up_dum = v(xpump.gate_up_dum) lt v(xpump.gate_up_out)
  let dn_out = v(xpump.gate_dn_out) gt v(xpump.gate_dn_dum)
  let dn_dum = v(xpump.gate_dn_dum) gt v(xpump.gate_dn_out)
  let trim_high = v(trim1) gt v(vdd)/2
  let trim_low = v(trim1) lt v(vdd)/2
  let state = ($up_on[$k] ? up_out : up_dum) * ($dn_on[$k] ? dn_out : dn_dum) * ($trim_on[$k] ? trim_high : trim_low)
  echo "state_$name = $&state"
  set steered = 0
  if state
    set steered = 1
  end

  * loop gain
  ac dec 40 1k 1g
  let loop_db = db(-v(dum)/v(inn))
  let loop_deg = 180/pi*cph(-v(dum)/v(inn))
  meas ac ugf when loop_db=0
  meas ac phase find loop_deg at=ugf
  let pm = 180 + phase
  let ugf_mhz = ugf/1e6

  * margin of this state only
  set pm_text = none
  set ugf_text = none
  if $steered * length(pm)
    set pm_text = "$&pm"
    set ugf_text = "$&ugf_mhz"
    set margin_list = ( $margin_list $pm_text )
    set crossing_list = ( $crossing_list $ugf_text )
  end
  echo "pm_$name = $pm_text"
  echo "ugf_{$name}_mhz = $ugf_text"

  let next = $k + 1
  set k = "$&next"
end

* worst case
if $#margin_list = $#names
  compose margins values $margin_list
  compose crossings values $crossing_list
  let pm_worst = vecmin(margins)
  let ugf_low = vecmin(crossings)
  echo "pm_deg = $&pm_worst"
  echo "ugf_mhz = $&ugf_low"
else
  echo "pm_deg = none"
  echo "ugf_mhz = none"
end
rusage time
.endc

.end
