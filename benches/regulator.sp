* regulator bench: loop gain of the vcn and vcp line regulators
* =============================================================================
* regulator.sp    vcn and vcp loop gain in every steering state
* =============================================================================
* Each loop is opened at its sense input by a 1 GH choke and a 1 F coupling
* capacitor, so the operating point is the closed loop, while the other loop
* stays closed through a 1 fH choke. The sense inputs are ports of bias_open
* only, so the bench includes the bias schematic itself. Each state first
* prints the pump's steering from its cascode gates, 1 when the requested
* source is steered as intended. The output sink currents are printed
* against the reference diode's, iload at half of it.

.param sel_up=0 sel_dn=0 open_n=0 open_p=0

* supplies
Vvdd     vdd    0  {vdd}
Vvddio   vddio  0  {vddio}

* reference current from a PMOS source on vdd
Iset     ref_gate 0  10u
XMset    ref_gate ref_gate vdd vdd  sg13_lv_pmos w=4u l=2u
XMref    iref     ref_gate vdd vdd  sg13_lv_pmos w=4u l=2u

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
Xpump    up dn vctrl dum ibp vcn vcp trim0 trim1 vdd 0                  cp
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

set k = 0

foreach name idle up dn
  let sel_up = $k eq 1
  let sel_dn = $k eq 2
  alterparam sel_up = $&sel_up
  alterparam sel_dn = $&sel_dn

  * vcn loop open
  alterparam open_n = 1
  alterparam open_p = 0
  reset
  op
  let up_out = v(xpump.gate_up_out) lt v(xpump.gate_up_dum)
  let dn_out = v(xpump.gate_dn_out) gt v(xpump.gate_dn_dum)
  let state = (up_out eq ($k eq 1)) * (dn_out eq ($k eq 2))
  echo "state_$name = $&state"
  ac dec 40 1k 1g
  let loop_db = db(-v(vcn)/v(vcn_sense))
  let loop_deg = 180/pi*cph(-v(vcn)/v(vcn_sense))
  meas ac ugf when loop_db=0
  meas ac phase find loop_deg at=ugf
  let pm = 180 + phase
  let ugf_mhz = ugf/1e6
  let dc_db = loop_db[0]
  echo "vcn_pm_$name = $&pm"
  echo "vcn_ugf_mhz_$name = $&ugf_mhz"
  echo "vcn_gain_db_$name = $&dc_db"
  set vcn_pm_$name = "$&pm"

  * vcp loop open
  alterparam open_n = 0
  alterparam open_p = 1
  reset
  op
  ac dec 40 1k 1g
  let loop_db = db(-v(vcp)/v(vcp_sense))
  let loop_deg = 180/pi*cph(-v(vcp)/v(vcp_sense))
  meas ac ugf when loop_db=0
  meas ac phase find loop_deg at=ugf
  let pm = 180 + phase
  let ugf_mhz = ugf/1e6
  let dc_db = loop_db[0]
  echo "vcp_pm_$name = $&pm"
  echo "vcp_ugf_mhz_$name = $&ugf_mhz"
  echo "vcp_gain_db_$name = $&dc_db"
  set vcp_pm_$name = "$&pm"

  let next = $k + 1
  set k = "$&next"
end

* worst case
compose vcn_margins values $vcn_pm_idle $vcn_pm_up $vcn_pm_dn
compose vcp_margins values $vcp_pm_idle $vcp_pm_up $vcp_pm_dn
let vcn_worst = vecmin(vcn_margins)
let vcp_worst = vecmin(vcp_margins)
echo "vcn_pm_deg = $&vcn_worst"
echo "vcp_pm_deg = $&vcp_worst"
rusage time
.endc

.end
