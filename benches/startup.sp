* startup bench: bias and buffer settling after a supply ramp
* =============================================================================
* startup.sp    one supply ramps in 1 us, run stops at 21 us
* =============================================================================
* ramp_io = 0 ramps vdd with vddio on, ramp_io = 1 ramps vddio with vdd on.
* The operating point at full supply is written first (startup_op.txt). The
* settling signals (startup.txt) and every node (startup_nodes.txt) are then
* written at 1051 evenly spaced samples, 20 ns apart, from a run whose largest
* step is 5 ns. The expanded netlist (startup_devices.txt) gives each
* transistor's terminals for the stress figures.

.param ramp_end=1u
.param full=0

* supplies
Vvdd     vdd    0  PWL(0 {vdd*min(1, ramp_io + full)}       {ramp_end} {vdd})
Vvddio   vddio  0  PWL(0 {vddio*min(1, 1 - ramp_io + full)} {ramp_end} {vddio})

* The reference source scales with vdd below 0.9 V because the core-domain
* reference it stands for cannot deliver current without its supply.
Bset     ref_gate 0  I = 10u*min(1, max(0, v(vdd)/0.9))
XMset    ref_gate ref_gate vdd vdd  sg13_lv_pmos w=4u l=2u
XMref    iref     ref_gate vdd vdd  sg13_lv_pmos w=4u l=2u

* pump held idle
Rup      up     0  10k
Rdn      dn     0  10k
Vtrim0   trim0  0  {vdd}
Vtrim1   trim1  0  0

* The locked loop is stood in for by 100 kohm to vdd/2, so vctrl has a
* defined level on the filter capacitors within the run.
Ehalf    half   0  vdd 0  0.5
Rhold    half   vctrl  100k

* filter and VCO load
Xfilter  vctrl 0  lf
XCvco    vctrl 0  cap_cmim w=18u l=18u

* pump alone, so its steering state can be held
.include cells/cp.spice
Xpump    up dn up dn vctrl dum ibp vcn vcp trim0 trim1 vdd 0  cp
Xbias    iref ibp vcn vcp iogate iload vdd vddio 0        bias
Xbuf     vctrl dum dum iogate iload vdd vddio 0           buf

.control
set wr_vecnames
set wr_singlescale
listing e > startup_devices.txt

* operating point at full supply
alterparam full = 1
reset
op
wrdata startup_op.txt v(vdd) v(vddio) v(dum) v(vctrl) v(vcn) v(vcp) v(ibp) v(iogate) v(iload)

* supply ramp
alterparam full = 0
reset
tran 20n 21u 0 5n
linearize
wrdata startup.txt v(vdd) v(vddio) v(dum) v(vctrl) v(vcn) v(vcp) v(ibp) v(iogate) v(iload)
wrdata startup_nodes.txt all
rusage time
.endc

.end
