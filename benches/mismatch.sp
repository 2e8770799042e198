mismatch: pump UP/DN currents and stack margins over the output window
* ----------------------------------------------------------------------------
* mismatch.sp  pump UP/DN mismatch over the output window
* ----------------------------------------------------------------------------

* pump alone, so its steering state can be held
.include cells/cp.spice
.include benches/frame.spice

* ============================================================================
* Supplies
* ============================================================================

Vdd    vdd   0 {vdd}
Vddio  vddio 0 {vddio}
Vss    vss   0 0

* ============================================================================
* Reference current
* ============================================================================

Xiref iref vdd reference

* ============================================================================
* Circuit
* ============================================================================

Xbias iref ibp vcn vcp iogate iload vdd vddio vss bias
Xbuf  out dum dum iogate iload vdd vddio vss buf
Xdut  up dn up dn out dum ibp vcn vcp trim0 trim1 vdd vss cp

* static steering and default trim
* The pfd is left out, because its dynamic nodes have no defined state at an
* operating point.
Vupsrc up_level  0 {vdd}
Vdnsrc dn_level  0 0
Rup    up_level  up    1k
Rdn    dn_level  dn    1k
Vtrim0 trim0     0     {vdd}
Vtrim1 trim1     0     0

* output held at each level
Vout   out 0 0.6

.control
set noaskquit

* ============================================================================
* Window
* ============================================================================

op
let supply = v(vdd)
let level_lo = 0.4
let level_hi = supply - 0.4
let level_step = (level_hi - level_lo) / 4
set supply = "$&supply"
set level_hi = "$&level_hi"
set level_step = "$&level_step"

* ============================================================================
* UP steered to out
* ============================================================================

alter vupsrc dc = $supply
alter vdnsrc dc = 0

alter vout dc = 0.4
op
let state = (v(xdut.gate_up_out) lt v(xdut.gate_up_dum)) * (v(xdut.gate_dn_dum) gt v(xdut.gate_dn_out))
let source_margin = v(vdd) - v(xdut.up_drain) - @n.xdut.xmup1.nsg13_lv_pmos[vdss]
let cascode_margin = v(xdut.up_drain) - v(out) - @n.xdut.xmupo.nsg13_lv_pmos[vdss]
echo "state_up = $&state"
echo "vmargin_up_src_lo = $&source_margin"
echo "vmargin_up_cas_lo = $&cascode_margin"

alter vout dc = $level_hi
op
let source_margin = v(vdd) - v(xdut.up_drain) - @n.xdut.xmup1.nsg13_lv_pmos[vdss]
let cascode_margin = v(xdut.up_drain) - v(out) - @n.xdut.xmupo.nsg13_lv_pmos[vdss]
echo "vmargin_up_src_hi = $&source_margin"
echo "vmargin_up_cas_hi = $&cascode_margin"

dc vout 0.4 $level_hi $level_step
let current = i(vout)
let value = current[0]
set up0 = "$&value"
let value = current[1]
set up1 = "$&value"
let value = current[2]
set up2 = "$&value"
let value = current[3]
set up3 = "$&value"
let value = current[4]
set up4 = "$&value"

* ============================================================================
* DN steered to out
* ============================================================================

alter vupsrc dc = 0
alter vdnsrc dc = $supply

alter vout dc = 0.4
op
let state = (v(xdut.gate_dn_out) gt v(xdut.gate_dn_dum)) * (v(xdut.gate_up_dum) lt v(xdut.gate_up_out))
let source_margin = v(xdut.dn_drain) - @n.xdut.xmdn1.nsg13_lv_nmos[vdss]
let cascode_margin = v(out) - v(xdut.dn_drain) - @n.xdut.xmdno.nsg13_lv_nmos[vdss]
echo "state_dn = $&state"
echo "vmargin_dn_src_lo = $&source_margin"
echo "vmargin_dn_cas_lo = $&cascode_margin"

alter vout dc = $level_hi
op
let source_margin = v(xdut.dn_drain) - @n.xdut.xmdn1.nsg13_lv_nmos[vdss]
let cascode_margin = v(out) - v(xdut.dn_drain) - @n.xdut.xmdno.nsg13_lv_nmos[vdss]
echo "vmargin_dn_src_hi = $&source_margin"
echo "vmargin_dn_cas_hi = $&cascode_margin"

dc vout 0.4 $level_hi $level_step
let current = -i(vout)
let value = current[0]
set dn0 = "$&value"
let value = current[1]
set dn1 = "$&value"
let value = current[2]
set dn2 = "$&value"
let value = current[3]
set dn3 = "$&value"
let value = current[4]
set dn4 = "$&value"

* ============================================================================
* Figures
* ============================================================================

let iup = vector(5)
let idn = vector(5)
let iup[0] = $up0
let iup[1] = $up1
let iup[2] = $up2
let iup[3] = $up3
let iup[4] = $up4
let idn[0] = $dn0
let idn[1] = $dn1
let idn[2] = $dn2
let idn[3] = $dn3
let idn[4] = $dn4
let mismatch = 200 * (iup - idn) / (iup + idn)
let window = vecmax(abs(mismatch))
let middle = mismatch[2]
let iup_mid = 1e6 * iup[2]
let idn_mid = 1e6 * idn[2]
echo "iup_ua = $&iup_mid"
echo "idn_ua = $&idn_mid"
echo "window_pct = $&window"
echo "mid_pct = $&middle"
rusage time
.endc

.end
