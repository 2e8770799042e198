* =============================================================================
* frame.spice    reference current and clocked bench frame
* =============================================================================

* -----------------------------------------------------------------------------
* Reference current
* -----------------------------------------------------------------------------

* A PMOS source on vdd stands for the core-domain reference, so iref is
* absent without vdd. Its diode runs from its own copy of vdd, so the supply
* figures hold only the 10 uA that reaches iref.
.subckt reference iref vdd
Vset     vdd_set   0         {vdd}
Iset     ref_gate  0         10u
XMset    ref_gate  ref_gate  vdd_set  vdd_set  sg13_lv_pmos w=4u l=2u
XMref    iref      ref_gate  vdd      vdd      sg13_lv_pmos w=4u l=2u
.ends reference

* -----------------------------------------------------------------------------
* Clocked benches
* -----------------------------------------------------------------------------

* supplies, clocks through 50 ohm, reference, default trim 01, VCO load
.subckt clocked ref_source div_source ref div iref trim0 trim1 vctrl vdd vddio
Vvdd     vdd         0    {vdd}
Vvddio   vddio       0    {vddio}
Rref     ref_source  ref  50
Rdiv     div_source  div  50
Xiref    iref        vdd  reference
Vtrim0   trim0       0    {vdd}
Vtrim1   trim1       0    0
XCvco    vctrl       0    cap_cmim w=18u l=18u
.ends clocked
