* startup bench: bias and buffer settling after a supply ramp
* =============================================================================
* startup.sp    one supply ramps in 10 us, run stops at 30 us
* =============================================================================
* ramp_io = 0 ramps vdd with vddio on, ramp_io = 1 ramps vddio with vdd on.
* Every node is written at 1501 evenly spaced samples (startup.txt), and the
* operating point at full supply is written first (startup_op.txt).

.param stop_time=30u
.param samples=1501
.param ramp_end=10u
.param full=0

* supplies
Vvdd     vdd    0  PWL(0 {vdd*min(1, ramp_io + full)}   {ramp_end} {vdd})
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
Xpump    up dn vctrl dum ibp vcn vcp trim0 trim1 vdd 0  cp
Xbias    iref ibp vcn vcp ibuf iload vdd vddio 0        bias
Xbuf     vctrl dum dum ibuf iload vdd vddio 0           buf

.tran {stop_time/(samples - 1)} {stop_time}

.control
set wr_vecnames
set wr_singlescale

* operating point at full supply
alterparam full = 1
reset
op
wrdata startup_op.txt all

* supply ramp
alterparam full = 0
reset
run
linearize
wrdata startup.txt all
rusage time
.endc

.end
