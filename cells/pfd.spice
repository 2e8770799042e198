* =============================================================================
* pfd.spice    TSPC phase-frequency detector
* =============================================================================
* Topology after "TSPC-PFD: TSPC-Based Low-Power High-Resolution CMOS Phase
* Frequency Detector", sections III and IV.
*
* Each flip-flop is reset by a three-device stack in its first stage: the other
* side's delayed output on top, its own delayed output in the middle and its
* own output at the bottom. Both stacks close when the later delayed output
* rises, and each opens as soon as its own output falls. The first stage is
* precharged again about 0.15 ns after that fall at slow, so an edge 1 ns
* after the reference edge is still seen.
*
* Only the rising edge is delayed. The delay node discharges through an rppd
* into the gate of a wide NMOS, and a weak PMOS, on while the output is high,
* takes the delayed output up once that NMOS is nearly off. The trip follows
* the NMOS threshold, so it comes earlier at slow and low supply, which offsets
* the slower gates of the reset path.
*
* The precharge is cut while the output is high, so the stack never fights it.
* The first-stage node then floats while the output is set.

.subckt pfd ref div up dn vdd vss

* -----------------------------------------------------------------------------
* Reference flip-flop
* -----------------------------------------------------------------------------

* precharge
XMP1U pre_up     up         vdd        vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ off while set, so the reset is not ratioed
XMP2U first_up   ref        pre_up     vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ recharges first within 0.15 ns at slow

* reset stack
XMN3U first_up   late_dn    reset1_up  vss sg13_lv_nmos w=2u    l=0.13u ng=1  $ other side on top, setting shares no charge
XMN4U reset1_up  late_up    reset2_up  vss sg13_lv_nmos w=2u    l=0.13u ng=1
XMN5U reset2_up  up         vss        vss sg13_lv_nmos w=2u    l=0.13u ng=1  $ opens as the output falls

* evaluate
XMP6U second_up  first_up   vdd        vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ resets second in about two FO4
XMN7U second_up  ref        foot_up    vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ stacked pair, sets in one FO4
XMN8U foot_up    first_up   vss        vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ matches XMN7

* output
XMP9U up         second_up  vdd        vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ one stage to the pump, about 25 fF
XMN9U up         second_up  vss        vss sg13_lv_nmos w=3u    l=0.13u ng=1  $ fast fall, it ends the reset

* reset delay, rising edge only
XMD1U slow_up    up         vdd        vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ restores slow within 0.4 ns at slow
XMD2U tail_up    up         vss        vss sg13_lv_nmos w=2u    l=0.13u ng=1  $ small beside the rppd
XRD1U slow_up    tail_up    vss            rppd w=0.5u l=17u b=0              $ 8.9 kohm, sets the overlap
XCD1U slow_up    vss                       cap_cmim w=2u l=2u                 $ 6 fF, with the XMD5 gate
XMD4U late_up    second_up  vdd        vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ weak, loses to XMD5 until slow nears Vtn
XMD5U late_up    slow_up    vss        vss sg13_lv_nmos w=12u   l=0.13u ng=2  $ 12x XMD4, trips at 0.47 vdd slow, 0.33 fast

* -----------------------------------------------------------------------------
* Divided-clock flip-flop
* -----------------------------------------------------------------------------

* precharge
XMP1D pre_dn     dn         vdd        vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ matches the reference flip-flop
XMP2D first_dn   div        pre_dn     vdd sg13_lv_pmos w=3u    l=0.13u ng=1

* reset stack
XMN3D first_dn   late_up    reset1_dn  vss sg13_lv_nmos w=2u    l=0.13u ng=1
XMN4D reset1_dn  late_dn    reset2_dn  vss sg13_lv_nmos w=2u    l=0.13u ng=1
XMN5D reset2_dn  dn         vss        vss sg13_lv_nmos w=2u    l=0.13u ng=1

* evaluate
XMP6D second_dn  first_dn   vdd        vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMN7D second_dn  div        foot_dn    vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMN8D foot_dn    first_dn   vss        vss sg13_lv_nmos w=1.5u  l=0.13u ng=1

* output
XMP9D dn         second_dn  vdd        vdd sg13_lv_pmos w=3u    l=0.13u ng=1
XMN9D dn         second_dn  vss        vss sg13_lv_nmos w=3u    l=0.13u ng=1

* reset delay, rising edge only
XMD1D slow_dn    dn         vdd        vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMD2D tail_dn    dn         vss        vss sg13_lv_nmos w=2u    l=0.13u ng=1
XRD1D slow_dn    tail_dn    vss            rppd w=0.5u l=17u b=0
XCD1D slow_dn    vss                       cap_cmim w=2u l=2u
XMD4D late_dn    second_dn  vdd        vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XMD5D late_dn    slow_dn    vss        vss sg13_lv_nmos w=12u   l=0.13u ng=2

.ends
