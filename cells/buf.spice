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

* The push device copies what the pull device's 1:8 copy leaves of the 5 uA
* iload current, so the push current falls as the pull current rises. Both
* carry 28.5 uA at idle (tt). With 62.5 uA sourced the pull device keeps 9 to
* 11 uA, and with 62.5 uA sunk the copy takes all of iload and the push
* device is off. The Miller loop closes through the copy and the push mirror
* as well, so their devices are short and both nodes stay above 100 MHz.

* pull device
XMdrive   out      stage1   vss      vss      sg13_hv_nmos w=83.2u  l=1u     ng=8      $ gm/ID 17 at 28.5 uA, 22 at 9 uA

* copy of the pull current
XMcopy    copy     stage1   vss      vss      sg13_hv_nmos w=10.4u  l=1u     ng=1      $ one finger of the pull device, 1:8
XMcdiode  copy     copy     vdd      vdd      sg13_lv_pmos w=0.96u  l=0.25u  ng=1      $ gm/ID 11 at 3.5 uA, short for a light copy node
XMcmirror iload    copy     vdd      vdd      sg13_lv_pmos w=0.96u  l=0.25u  ng=1      $ 1:1 into iload

* push mirror on the rest of iload
XMpdiode  iload    iload    vdd      vdd      sg13_lv_pmos w=0.96u  l=0.25u  ng=1      $ gm/ID 16 at 1.4 uA, iload pole above 100 MHz
XMpush    out      iload    vdd      vdd      sg13_lv_pmos w=19.2u  l=0.25u  ng=20     $ 1:20, up to 100 uA, L 0.25 for 22 fF of gate

* Miller compensation
XRzero    out      zero     vss      rppd         w=0.5u   l=6u     b=0                $ 3.2 kohm, above 1/gm of the output stage near 6 MHz
XCmiller  zero     stage1   cap_cmim     w=20u    l=20u                                $ 0.6 pF, 5.7 MHz with the pair gm at tt

* dum decoupling
XCout1    out      vss      cap_cmim     w=26u    l=26u                                $ 1 pF
XCout2    out      vss      cap_cmim     w=26u    l=26u                                $ 1 pF
XCout3    out      vss      cap_cmim     w=26u    l=26u                                $ 1 pF

.ends buf
