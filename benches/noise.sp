noise: pump output current noise with UP steered to out
* ----------------------------------------------------------------------------
* noise.sp  pump output current noise, UP on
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

* UP held on, default trim
Vupsrc up_level  0 dc {vdd} ac 1
Vdnsrc dn_level  0 0
Rup    up_level  up    1k
Rdn    dn_level  dn    1k
Vtrim0 trim0     0     {vdd}
Vtrim1 trim1     0     0

* output sense
* The 1 ohm resistor is noiseless, so the voltage across it reads the pump
* current noise directly in V/rtHz per A/rtHz.
Vmid   middle 0      {vdd/2}
Rsense out    middle 1 noisy=0

.control
set noaskquit

noise v(out, middle) vupsrc dec 1 1e6 1e7
setplot noise1
let density = 1e12 * onoise_spectrum[0]
let frequency = frequency[0]
echo "noise_hz = $&frequency"
echo "out_pa = $&density"

op
let state = (v(xdut.gate_up_out) lt v(xdut.gate_up_dum)) * (v(xdut.gate_dn_dum) gt v(xdut.gate_dn_out))
echo "state_up = $&state"
rusage time
.endc

.end
