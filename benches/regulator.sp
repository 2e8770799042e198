* regulator bench: loop gain of the vcn and vcp line regulators
* =============================================================================
* regulator.sp    vcn and vcp loop gain in every steering state
* =============================================================================
* Each loop is opened at its sense input by a 1 GH choke and a 1 F coupling
* capacitor, so the operating point is the closed loop, while the other loop
* stays closed through a 1 fH choke. The sense inputs are ports of bias_open
* only, so the bench includes the bias schematic itself. Each run first
* prints the pump's steering from its cascode gates, 1 when the requested
* source is steered as intended. Every run starts with no plot left, and
* one whose steering, operating point or crossing fails prints none for its
* own figures and its line's worst case, because a failed meas would
* otherwise leave another state's value in their place. The output sink
* currents are printed against the reference diode's, iload at half of it.

.param sel_up=0 sel_dn=0 open_n=0 open_p=0

* supplies
Vvdd     vdd    0  {vdd}
Vvddio   vddio  0  {vddio}

* reference current from a PMOS source on vdd
Iset     ref_gate 0  10u
XMset    ref_gate ref_gate vdd vdd  sg13_lv_pmos w=4u l=2u
XMref    iref     ref_gate vdd vdd  sg13_lv_pmos w=4u l=2u

* A held state leaves some nodes with no DC path, the inner nodes of the
* pump's cut NANDs among them. 1 Tohm from every node to ground, 1.3 pA at
* 1.32 V, gives each one, and the operating point is then found at ff,
* 1.32 V, -40 C, where gmin and source stepping otherwise failed.
.option rshunt=1e12

* steering and default trim, held through resistors
Vup      up_source  0  {sel_up*vdd}
Vdn      dn_source  0  {sel_dn*vdd}
Rup      up_source  up  10k
Rdn      dn_source  dn  10k
Vtrim0   trim0  0  {vdd}
Vtrim1   trim1  0  0

* output at mid-window with the VCO load
Vhold    vctrl  0  {vdd/2}
XCvco    vctrl  0  cap_cmim w=18u l=18u

* loop breaks
Lbreak_n vcn        vcn_sense  {1e-15 + open_n*1e9}
Cbreak_n vcn_sense  drive_n    {1e-18 + open_n}
Vdrive_n drive_n    0  dc 0 ac 1
Lbreak_p vcp        vcp_sense  {1e-15 + open_p*1e9}
Cbreak_p vcp_sense  drive_p    {1e-18 + open_p}
Vdrive_p drive_p    0  dc 0 ac 1

* wire loads of the top
Cw_vcn   vcn    0  10f
Cw_vcp   vcp    0  10f

* pump alone, so its steering state can be held, and the bias with open loops
.include cells/cp.spice
.include cells/bias.spice
Xpump    up dn up dn vctrl dum ibp vcn vcp trim0 trim1 vdd 0                  cp
Xbias    iref ibp vcn vcp vcn_sense vcp_sense iogate iload vdd vddio 0   bias_open
Xbuf     vctrl dum dum iogate iload vdd vddio 0                         buf

.control
save v(vcn) v(vcn_sense) v(vcp) v(vcp_sense) v(vdd) v(xpump.gate_up_out) v(xpump.gate_up_dum) v(xpump.gate_dn_out) v(xpump.gate_dn_dum)
save @n.xbias.xmref.nsg13_lv_nmos[ids] @n.xbias.xmibpc.nsg13_lv_nmos[ids] @n.xbias.xmloadc.nsg13_lv_nmos[ids]

* output sinks against the reference
op
let reference = @n.xbias.xmref.nsg13_lv_nmos[ids]
let ibp_pct = 100*(@n.xbias.xmibpc.nsg13_lv_nmos[ids]/reference - 1)
let iload_pct = 100*(2*@n.xbias.xmloadc.nsg13_lv_nmos[ids]/reference - 1)
echo "ibp_error_pct = $&ibp_pct"
echo "iload_error_pct = $&iload_pct"

* steering states and lines
set names    = ( idle up dn )
set up_on    = ( 0    1  0  )
set dn_on    = ( 0    0  1  )
set lines    = ( vcn vcp )
set break_n  = ( 1   0   )
set break_p  = ( 0   1   )
set j = 1

foreach line $lines
  alterparam open_n = $break_n[$j]
  alterparam open_p = $break_p[$j]
  set margin_list = ( )
  set k = 1

  foreach name $names
    alterparam sel_up = $up_on[$k]
    alterparam sel_dn = $dn_on[$k]

    * operating point and steering
    destroy all
    reset
    op
    let up_out = v(xpump.gate_up_out) lt v(xpump.gate_up_dum)
    let dn_out = v(xpump.gate_dn_out) gt v(xpump.gate_dn_dum)
    let state = (up_out eq $up_on[$k]) * (dn_out eq $dn_on[$k])
    echo "state_$name = $&state"
    set steered = 0
    if state
      set steered = 1
    end

    * loop gain
    ac dec 40 1k 1g
    let loop_db = db(-v($line)/v({$line}_sense))
    let loop_deg = 180/pi*cph(-v($line)/v({$line}_sense))
    meas ac ugf when loop_db=0
    meas ac phase find loop_deg at=ugf
    let pm = 180 + phase
    let ugf_mhz = ugf/1e6
    let dc_db = loop_db[0]

    * margin of this state only
    set pm_text = none
    set ugf_text = none
    set gain_text = none
    if $steered * length(pm)
      set pm_text = "$&pm"
      set ugf_text = "$&ugf_mhz"
      set gain_text = "$&dc_db"
      set margin_list = ( $margin_list $pm_text )
    end
    echo "{$line}_pm_$name = $pm_text"
    echo "{$line}_ugf_mhz_$name = $ugf_text"
    echo "{$line}_gain_db_$name = $gain_text"

    let next = $k + 1
    set k = "$&next"
  end

  * worst case
  if $#margin_list = $#names
    compose margins values $margin_list
    let pm_worst = vecmin(margins)
    echo "{$line}_pm_deg = $&pm_worst"
  else
    echo "{$line}_pm_deg = none"
  end

  let next = $j + 1
  set j = "$&next"
end
rusage time
.endc

.end
