* buffer bench: phase margin of buf with the pump's dummy branch
* =============================================================================
* buffer.sp    buffer loop gain in every steering state
* =============================================================================
* The loop stays closed through a voltage source at inn, so the operating
* point is the closed unity-gain loop and ngspice's transient fallback can
* reach it. The open-loop gain with dum unloaded, as a choke and coupling
* capacitor would give it, is solved from two ac runs, one with a voltage
* injected at inn and one with a current injected into dum. Each state first
* prints its steering from the pump's cascode gates and the trim pin, 1 when
* the requested source is steered as intended, and the offset of dum from
* vctrl. Every state starts with no plot left, and one whose steering,
* operating point or crossing fails prints none for its own figures and the
* worst case, because a failed meas would otherwise leave another state's
* value in their place.

.param sel_up=0 sel_dn=0 sel_trim1=0

* supplies
Vvdd     vdd    0  {vdd}
Vvddio   vddio  0  {vddio}

* reference current from a PMOS source on vdd
* The reference diode hangs on an ideal current source, and from an all-zero
* start the first iteration drives its gate so far below ground that the
* transistor model returns no number. The nodeset starts it near its level
* at slow instead.
Xiref    iref   vdd  reference
.nodeset v(xiref.ref_gate)=0.4

* A held state leaves some nodes with no DC path, the inner nodes of the
* pump's cut NANDs among them. 1 Tohm from every node to ground, 1.3 pA at
* 1.32 V, gives each one, and the DN state at trim 01 then finds its
* operating point at ff, 1.32 V, -40 C, where gmin and source stepping
* otherwise failed.
.option rshunt=1e12

* steering and trim, held through resistors
Vup      up_source  0  {sel_up*vdd}
Vdn      dn_source  0  {sel_dn*vdd}
Rup      up_source  up  10k
Rdn      dn_source  dn  10k
Vtrim0   trim0  0  {vdd}
Vtrim1   trim1  0  {sel_trim1*vdd}

* output at the window end
Vhold    vctrl  0  {0.4 + window*(vdd - 0.8)}

* loop injection
Vinject  inn    dum  dc 0 ac 1
Iinject  0      dum  dc 0 ac 0

* pump alone, so its steering state can be held
.include cells/cp.spice
.include benches/frame.spice
Xpump    up dn up dn vctrl dum ibp vcn vcp trim0 trim1 vdd 0  cp
Xbias    iref ibp vcn vcp iogate iload vdd vddio 0        bias
Xbuf     vctrl inn dum iogate iload vdd vddio 0           buf

.control
save v(dum) v(inn) i(vinject) v(vctrl) v(trim1) v(vdd) v(xpump.gate_up_out) v(xpump.gate_up_dum) v(xpump.gate_dn_out) v(xpump.gate_dn_dum)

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
  let dum_mv = 1000*(v(dum) - v(vctrl))
  echo "state_$name = $&state"
  echo "dum_{$name}_mv = $&dum_mv"
  set steered = 0
  if state
    set steered = 1
  end

  * voltage injection
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 1k 1g
  set voltage_plot = $curplot

  * current injection
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 1k 1g

  * loop gain with dum unloaded
  * dum is linear in the inn voltage and in the current drawn from dum, so
  * the two runs give both terms and the gain with no current drawn.
  let in_v = {$voltage_plot}.v(inn)
  let out_v = {$voltage_plot}.v(dum)
  let load_v = -{$voltage_plot}.i(vinject)
  let load_i = -i(vinject)
  let loop = -(v(dum)*load_v + (1 - load_i)*out_v)/(v(inn)*load_v + (1 - load_i)*in_v)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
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
