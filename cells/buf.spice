* -----------------------------------------------------------------------------
* buf.spice  Two-stage Miller buffer holding dum at vctrl
* -----------------------------------------------------------------------------

.subckt buf inp inn out ibuf iload vdd vddio vss

* -----------------------------------------------------------------------------
* First stage on vddio
* -----------------------------------------------------------------------------

* tail mirror
XMdiode   ibuf     ibuf     vddio    vddio    sg13_hv_pmos w=23.3u  l=1u     ng=1      $ gm/ID 13 at 5 uA
XMtail    tail     ibuf     vddio    vddio    sg13_hv_pmos w=23.3u  l=1u     ng=1      $ 1:1, 5 uA

* input pair
XMinn     first    inn      tail     tail     sg13_hv_pmos w=36.7u  l=1u     ng=2      $ gm/ID 18 at 2.5 uA
XMinp     stage1   inp      tail     tail     sg13_hv_pmos w=36.7u  l=1u     ng=2      $ gm/ID 18 at 2.5 uA

* mirror load
XMload1   first    first    vss      vss      sg13_hv_nmos w=2.6u   l=1u     ng=1      $ gm/ID 12 at 2.5 uA
XMload2   stage1   first    vss      vss      sg13_hv_nmos w=2.6u   l=1u     ng=1      $ gm/ID 12 at 2.5 uA

* -----------------------------------------------------------------------------
* Second stage on vdd
* -----------------------------------------------------------------------------

* common source
XMdrive   out      stage1   vss      vss      sg13_hv_nmos w=93.6u  l=1u     ng=9      $ load density x36 for zero systematic offset, 90 uA

* load mirror
XMldiode  iload    iload    vdd      vdd      sg13_lv_pmos w=3.84u  l=0.5u   ng=1      $ gm/ID 10 at 10 uA
XMlsrc    out      iload    vdd      vdd      sg13_lv_pmos w=34.56u l=0.5u   ng=9      $ 1:9, 90 uA, 27.5 uA left with 62.5 uA sourced

* Miller compensation
XRzero    out      zero     vss      rppd         w=0.5u   l=12u    b=0                $ 6.4 kohm, above 1/gm of the drive at 27.5 uA
XCmiller  zero     stage1   cap_cmim     w=20u    l=20u                                $ 0.6 pF, 10 MHz with the pair gm at tt

* dum decoupling
XCout1    out      vss      cap_cmim     w=26u    l=26u                                $ 1 pF
XCout2    out      vss      cap_cmim     w=26u    l=26u                                $ 1 pF
XCout3    out      vss      cap_cmim     w=26u    l=26u                                $ 1 pF

.ends buf
