* =============================================================================
* pfd.spice    TSPC phase-frequency detector
* =============================================================================
* Topology after "TSPC-PFD: TSPC-Based Low-Power High-Resolution CMOS Phase
* Frequency Detector", sections III and IV.
*
* Each flip-flop is reset by a two-device stack in its first stage, the other
* side's output on top and its own output at the bottom. Both stacks close
* as soon as the later output rises, and each opens when its own output
* falls, so the overlap is what the latches need and nothing more. The pump
* stretches the overlap for its own windows.
*
* The pump takes its steering inputs and its overlap inputs from inverters
* of their own on the second stage. The latch outputs drive both reset
* stacks, and the lagging output sees the other stack discharge its first
* stage through the Miller capacitance, so its rise depends on which clock
* came first. The overlap inputs carry the same load in the pump's stretch.
*
* The precharge is cut while the output is high, so the stack never fights it.
* The first-stage node then floats while the output is set.
*
* While the output is low, the node between the reset devices is tied to the
* first stage by a PMOS. Left discharged, it took charge from the precharged
* first stage when the other side's output rose, and the set that followed
* within about 0.2 ns came 10 to 20 ps early at slow. Tied to vdd instead, it
* charged a first stage held low by its high clock and set the flip-flop.

.subckt pfd ref div up dn up_drive dn_drive up_overlap dn_overlap vdd vss

* -----------------------------------------------------------------------------
* Reference flip-flop
* -----------------------------------------------------------------------------

* precharge
XMP1U pre_up     up         vdd        vdd sg13_lv_pmos w=4u    l=0.13u ng=1  $ off while set, so the reset is not ratioed
XMP2U first_up   ref        pre_up     vdd sg13_lv_pmos w=4u    l=0.13u ng=1  $ recharges first within 0.1 ns at slow

* reset stack
XMN3U first_up   dn         reset_up   vss sg13_lv_nmos w=3u    l=0.13u ng=1  $ other side on top, setting shares no charge
XMN5U reset_up   up         vss        vss sg13_lv_nmos w=3u    l=0.13u ng=1  $ opens as the output falls
XMP4U reset_up   up         first_up   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ ties the pair's node to first while up is low

* evaluate
XMP6U second_up  first_up   vdd        vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ resets second in about two FO4
XMN7U second_up  ref        foot_up    vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ stacked pair, sets in one FO4
XMN8U foot_up    first_up   vss        vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ matches XMN7

* output
XMP9U up         second_up  vdd        vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ both reset stacks and the precharge, about 15 fF
XMN9U up         second_up  vss        vss sg13_lv_nmos w=3u    l=0.13u ng=1  $ fast fall, it ends the reset
XMP10U up_drive  second_up  vdd        vdd sg13_lv_pmos w=3.5u  l=0.13u ng=1  $ pump steering, its wiring sets little of the window start
XMN10U up_drive  second_up  vss        vss sg13_lv_nmos w=1.75u l=0.13u ng=1
XMP11U up_overlap second_up vdd        vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ pump's stretch, a pulse as short as the overlap
XMN11U up_overlap second_up vss        vss sg13_lv_nmos w=1u    l=0.13u ng=1

* -----------------------------------------------------------------------------
* Divided-clock flip-flop
* -----------------------------------------------------------------------------

* precharge
XMP1D pre_dn     dn         vdd        vdd sg13_lv_pmos w=4u    l=0.13u ng=1  $ matches the reference flip-flop
XMP2D first_dn   div        pre_dn     vdd sg13_lv_pmos w=4u    l=0.13u ng=1

* reset stack
XMN3D first_dn   up         reset_dn   vss sg13_lv_nmos w=3u    l=0.13u ng=1
XMN5D reset_dn   dn         vss        vss sg13_lv_nmos w=3u    l=0.13u ng=1
XMP4D reset_dn   dn         first_dn   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1

* evaluate
XMP6D second_dn  first_dn   vdd        vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1
XMN7D second_dn  div        foot_dn    vss sg13_lv_nmos w=1.5u  l=0.13u ng=1
XMN8D foot_dn    first_dn   vss        vss sg13_lv_nmos w=1.5u  l=0.13u ng=1

* output
XMP9D dn         second_dn  vdd        vdd sg13_lv_pmos w=3u    l=0.13u ng=1
XMN9D dn         second_dn  vss        vss sg13_lv_nmos w=3u    l=0.13u ng=1
XMP10D dn_drive  second_dn  vdd        vdd sg13_lv_pmos w=3.5u  l=0.13u ng=1  $ pump steering, its wiring sets little of the window start
XMN10D dn_drive  second_dn  vss        vss sg13_lv_nmos w=1.75u l=0.13u ng=1
XMP11D dn_overlap second_dn vdd        vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ pump's stretch, a pulse as short as the overlap
XMN11D dn_overlap second_dn vss        vss sg13_lv_nmos w=1u    l=0.13u ng=1

.ends
