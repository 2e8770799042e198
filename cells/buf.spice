* -----------------------------------------------------------------------------
* buf.spice  Two-stage Miller buffer holding dum at vctrl
* -----------------------------------------------------------------------------

.subckt buf inp inn out iogate iload vdd vddio vss

* -----------------------------------------------------------------------------
* First stage on vddio
* -----------------------------------------------------------------------------

* tail, on the gate line of the bias block's 2.5 uA hv diode (11.65 um)
XMtail    tail     iogate   vddio    vddio    sg13_hv_pmos w=11.65u l=1u     ng=1      $ 1:1 of that diode, 2.5 uA, gm/ID 13

* input pair
XMinn     first    inn      tail     tail     sg13_hv_pmos w=36.7u  l=1u     ng=2      $ gm/ID 20 at 1.25 uA
XMinp     stage1   inp      tail     tail     sg13_hv_pmos w=36.7u  l=1u     ng=2      $ gm/ID 20 at 1.25 uA

* mirror load
XMload1   first    first    vss      vss      sg13_hv_nmos w=1.3u   l=1u     ng=1      $ gm/ID 12 at 1.25 uA
XMload2   stage1   first    vss      vss      sg13_hv_nmos w=1.3u   l=1u     ng=1      $ gm/ID 12 at 1.25 uA

* -----------------------------------------------------------------------------
* Second stage on vdd
* -----------------------------------------------------------------------------

* common source
XMdrive   out      stage1   vss      vss      sg13_hv_nmos w=83.2u  l=1u     ng=8      $ load density x64 for zero systematic offset, 80 uA

* load mirror
XMldiode  iload    iload    vdd      vdd      sg13_lv_pmos w=1.92u  l=0.5u   ng=1      $ gm/ID 10 at 5 uA
XMlsrc    out      iload    vdd      vdd      sg13_lv_pmos w=30.72u l=0.5u   ng=8      $ 1:16, 80 uA, 17.5 uA left with 62.5 uA sourced

* Miller compensation
XRzero    out      zero     vss      rppd         w=0.5u   l=18u    b=0                $ 9.5 kohm, above 1/gm of the drive at 17.5 uA
XCmiller  zero     stage1   cap_cmim     w=20u    l=20u                                $ 0.6 pF, 5.7 MHz with the pair gm at tt

* dum decoupling
XCout1    out      vss      cap_cmim     w=26u    l=26u                                $ 1 pF
XCout2    out      vss      cap_cmim     w=26u    l=26u                                $ 1 pF
XCout3    out      vss      cap_cmim     w=26u    l=26u                                $ 1 pF

.ends buf
