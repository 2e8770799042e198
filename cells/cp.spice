* ----------------------------------------------------------------------------
* cp.spice  steered cascode charge pump with trim
* ----------------------------------------------------------------------------

.subckt cp up dn up_overlap dn_overlap out dum ibp vcn vcp trim0 trim1 vdd vss

* ============================================================================
* Input diode and trim mirror
* ============================================================================

* input diode, eight units, cascoded
* Every unit of the trim mirror sits under a cascode gated by vcp with one
* 2.75 um finger for each unit, so input and branch units see one drain voltage
* at every corner.
XMin1  in_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1   $ gm/ID 13 at 1.25 uA, L as source unit
XMin2  in_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMin3  in_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMin4  in_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMin5  in_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMin6  in_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMin7  in_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMin8  in_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMinc  ibp vcp in_drain vdd sg13_lv_pmos w=22u l=0.25u ng=8      $ pump cascode density, 1.25 uA a finger

* fixed branches, seven units
XMtr1  tr_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1   $ branch unit, 1.25 uA
XMtr2  tr_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtr3  tr_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtr4  tr_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtr5  tr_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtr6  tr_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtr7  tr_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtrc  gate_n vcp tr_drain vdd sg13_lv_pmos w=19.25u l=0.25u ng=7 $ finger of the input cascode

* switched branches, one unit on trim0 and two on trim1
* The switches sit above the cascodes, outside the pump stack, so neither
* the unit drains nor the output path see their drop.
XMtt0  trim0_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtc0  trim0_cas vcp trim0_drain vdd sg13_lv_pmos w=2.75u l=0.25u ng=1
XMts0  gate_n trim0_b trim0_cas vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ switch, minimum L, full Vsg
XMtt1  trim1_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtt2  trim1_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtc1  trim1_cas vcp trim1_drain vdd sg13_lv_pmos w=5.5u l=0.25u ng=2
XMts1  gate_n trim1_b trim1_cas vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ switch, minimum L, full Vsg

* trim inverters
XMti0p trim0_b trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           $ minimum, static
XMti0n trim0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMti1p trim1_b trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMti1n trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ============================================================================
* NMOS reference, leg and DN source
* ============================================================================

* reference diode, cascoded to match the source drain
* At the fast corner gate_n sits within a few mV of dn_drain, so this cascode
* runs in triode and the DN source carries about 3 % more than the reference.
XMnref  ref_drain gate_n vss vss sg13_lv_nmos w=10.5u l=3u ng=1          $ gm/ID 13 at 10 uA, L 3 for matching area
XMnrefc gate_n vcn ref_drain vss sg13_lv_nmos w=7.2u l=0.25u ng=1       $ one cascode finger, one fifth of the current

* leg into the PMOS diode, two units
* A single leg unit or diode unit sets five times the UP/DN variance of the
* five source units it is matched to, so both are doubled.
XMnleg  leg_drain gate_n vss vss sg13_lv_nmos w=10.5u l=3u ng=1          $ source unit, matched to DN
XMnleg2 leg_drain gate_n vss vss sg13_lv_nmos w=10.5u l=3u ng=1
XMnlegc gate_p vcn leg_drain vss sg13_lv_nmos w=14.4u l=0.25u ng=2      $ two cascode fingers, two fifths of the current

* DN source, five units
XMdn1  dn_drain gate_n vss vss sg13_lv_nmos w=10.5u l=3u ng=1            $ source unit
XMdn2  dn_drain gate_n vss vss sg13_lv_nmos w=10.5u l=3u ng=1
XMdn3  dn_drain gate_n vss vss sg13_lv_nmos w=10.5u l=3u ng=1
XMdn4  dn_drain gate_n vss vss sg13_lv_nmos w=10.5u l=3u ng=1
XMdn5  dn_drain gate_n vss vss sg13_lv_nmos w=10.5u l=3u ng=1

* DN switched cascodes
* The model is binned by finger width, so every NMOS cascode uses 7.2 um
* fingers to keep the leg and DN drains at one voltage.
XMdno  out gate_dn_out dn_drain vss sg13_lv_nmos w=36u l=0.25u ng=5      $ gm/ID 22 at 50 uA
XMdnd  dum gate_dn_dum dn_drain vss sg13_lv_nmos w=36u l=0.25u ng=5      $ gm/ID 22 at 50 uA

* ============================================================================
* PMOS diode and UP source
* ============================================================================

* PMOS diode, two units, cascoded to match the source drain
XMpd   diode_drain gate_p vdd vdd sg13_lv_pmos w=17u l=1.2u ng=1         $ source unit, gm/ID 13 at 10 uA
XMpd2  diode_drain gate_p vdd vdd sg13_lv_pmos w=17u l=1.2u ng=1
XMpdc  gate_p vcp diode_drain vdd sg13_lv_pmos w=22u l=0.25u ng=2       $ two cascode fingers, two fifths of the current

* UP source, five units
XMup1  up_drain gate_p vdd vdd sg13_lv_pmos w=17u l=1.2u ng=1            $ source unit
XMup2  up_drain gate_p vdd vdd sg13_lv_pmos w=17u l=1.2u ng=1
XMup3  up_drain gate_p vdd vdd sg13_lv_pmos w=17u l=1.2u ng=1
XMup4  up_drain gate_p vdd vdd sg13_lv_pmos w=17u l=1.2u ng=1
XMup5  up_drain gate_p vdd vdd sg13_lv_pmos w=17u l=1.2u ng=1

* UP switched cascodes
* Every PMOS cascode uses 11 um fingers, because fingers of 20 um and more
* fall in a model bin with a threshold 75 mV higher.
XMupo  out gate_up_out up_drain vdd sg13_lv_pmos w=55u l=0.25u ng=5     $ gm/ID 18 at 50 uA, 110 um coupled twice the charge into out
XMupd  dum gate_up_dum up_drain vdd sg13_lv_pmos w=55u l=0.25u ng=5     $ gm/ID 18 at 50 uA

* ============================================================================
* Overlap stretch
* ============================================================================

* The overlap of up and dn is held for about 0.6 ns after it ends (tt) and
* ORed into both steering chains, so both out windows end on one edge and
* differ by exactly the phase. One cell serves both sides because two cells
* would put their random delay difference into the charge at zero phase.
*
* The overlap discharges ramp at once, and stretch rises three stages later,
* before the copies of up and dn held over the reset fall. After the
* overlap, ramp charges through an rppd until the trip PMOS turns off near
* vdd less its threshold, which comes earlier at slow and low supply and
* offsets part of the slower gates behind it. Two inverters restore the
* trip, so stretch falls on one edge that both chains share.
XMsp1  ramp_feed up_overlap vdd       vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ either input low starts the ramp
XMsp2  ramp_feed dn_overlap vdd       vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XRs    ramp_feed ramp    vss           rppd w=0.5u l=49u b=0               $ 27 kohm, sets the stretch
XCs    ramp      vss                   cap_cmim w=2u l=2u                  $ 6 fF, 12 fF with the gates and wire
XMsn1  ramp      up_overlap ramp_x    vss sg13_lv_nmos w=3u   l=0.13u ng=1   $ discharges ramp within 30 ps
XMsn2  ramp_x    dn_overlap vss       vss sg13_lv_nmos w=3u   l=0.13u ng=1

* trip, restored
XMst   tripped_b ramp    vdd       vdd sg13_lv_pmos w=4u   l=0.13u ng=1   $ trip
XMsw   tripped_b ramp_feed vss     vss sg13_lv_nmos w=0.3u l=0.3u ng=1    $ weak, on from the end of the overlap, wins once the trip is nearly off
XMsip  tripped   tripped_b vdd     vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XMsin  tripped   tripped_b vss     vss sg13_lv_nmos w=1u   l=0.13u ng=1

* stretch
* The two inverters also keep the rise of stretch clear of the lagging
* side's d1, whose PMOS stack it would otherwise cut while d1 still falls.
XMscp  stretch   tripped vdd       vdd sg13_lv_pmos w=6u   l=0.13u ng=2   $ both chains' NOR and the wire across the axis, about 30 fF
XMscn  stretch   tripped vss       vss sg13_lv_nmos w=3u   l=0.13u ng=1

* cuts
* Each chain's cut is the other side's input, enabled two stages after
* stretch rises. It acts on a pulse that starts while the stretch runs and
* never on the overlap that starts the stretch.
XMsdp  stretch_b    stretch      vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMsdn  stretch_b    stretch      vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMslp  stretch_late stretch_b    vdd   vdd sg13_lv_pmos w=2u   l=0.13u ng=1
XMsln  stretch_late stretch_b    vss   vss sg13_lv_nmos w=1u   l=0.13u ng=1
XMcup1 dn_cut_b     up_overlap   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ DN cut, nand(up, stretch_late)
XMcup2 dn_cut_b     stretch_late vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMcun1 dn_cut_b     up_overlap   dn_cut_x vss sg13_lv_nmos w=2u l=0.13u ng=1  $ fast fall into the wire across the axis
XMcun2 dn_cut_x     stretch_late vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1
XMcdp1 up_cut_b     dn_overlap   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1   $ UP cut, nand(dn, stretch_late)
XMcdp2 up_cut_b     stretch_late vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1
XMcdn1 up_cut_b     dn_overlap   up_cut_x vss sg13_lv_nmos w=2u l=0.13u ng=1
XMcdn2 up_cut_x     stretch_late vss   vss sg13_lv_nmos w=2u   l=0.13u ng=1

* ============================================================================
* Steering logic
* ============================================================================

* The up and dn sides carry the same chain and requests, so their
* timing tracks over every corner. The first stage of each chain is a NOR
* of up, its copy held over the reset, and stretch, so each window starts
* on up and both end on the fall of stretch. stretch has no pull-down in the
* NOR, because it rises while the lagging side's d1 is still falling and
* would start that side's window by a time that depends on the phase. A
* weak keeper holds d1 low while stretch alone is high.
*
* Near a whole period of phase the stretch runs into the leading side's
* next pulse. That side's windows then merge and the output gets its current
* for the whole cycle, so the charge would stop rising with the phase if the
* lagging window kept its length. A PMOS beside each stretch PMOS ends the
* stretch for its chain when the other side's input rises while the stretch
* runs, and the lagging window then shortens as the phase grows. Over the
* reset the chain's own input and held copy keep that PMOS from acting.
*
* Each switch-over is a weak turn-on of one cascode followed three stages
* later by the strong turn-off of the other. The out cascode turns on at d1
* and the dum cascode turns off at d4. At the end the dum cascode turns on at
* d2 and the out cascode turns off at d5. Both halves have the same shape,
* so the slow turn-on drops out of the window, which is the input pulse plus
* one fixed stage.

* ============================================================================
* DN steering logic
* ============================================================================

* delay chain
XMde1p dn_early_b dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        $ weak rise holds dn_early over the reset
XMde1n dn_early_b dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMde2p dn_early dn_early_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMde2n dn_early dn_early_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMdi1p dn_nor1 dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMdi1q dn_nor2 dn_early dn_nor1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMdi1s dn_d1 stretch dn_nor2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMdi1c dn_d1 dn_cut_b dn_nor2 vdd sg13_lv_pmos w=4u l=0.13u ng=1     $ cut, as fast as the stretch
XMdi1n dn_d1 dn vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1          $ starts the window
XMdi1o dn_d1 dn_early vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMdi1k dn_d1 dn_d2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1           $ keeper, holds d1 while only stretch is high
XMdi2p dn_d2 dn_d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                $ fanout 3, as every tap
XMdi2n dn_d2 dn_d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdi3p dn_d3 dn_d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdi3n dn_d3 dn_d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdi4p dn_d4 dn_d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdi4n dn_d4 dn_d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMdi5p dn_d5 dn_d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdi5n dn_d5 dn_d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tap loads
* d3 carries no request and d5 no next stage, so each gets the missing gate
* load and every stage of the chain has one delay.
XMdl3p vdd dn_d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                     $ request input
XMdl3n vss dn_d3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMdl5p vdd dn_d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                     $ chain input
XMdl5n vss dn_d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* out request, nand(dn_d1, dn_d5)
XMdon1 dn_out_req dn_d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdon2 dn_out_req dn_d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdon3 dn_out_req dn_d5 dn_out_x vss sg13_lv_nmos w=2u l=0.13u ng=1     $ late input on top
XMdon4 dn_out_x dn_d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMdoap off_dn_out dn_out_req vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMdoan off_dn_out dn_out_req vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMdobp on_dn_out off_dn_out vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2       $ drives the driver gates
XMdobn on_dn_out off_dn_out vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* dum request, nand(dn_d2, dn_d4)
XMddn1 dn_dum_req dn_d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMddn2 dn_dum_req dn_d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMddn3 dn_dum_req dn_d4 dn_dum_x vss sg13_lv_nmos w=2u l=0.13u ng=1     $ late input on top
XMddn4 dn_dum_x dn_d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMddap off_dn_dum dn_dum_req vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMddan off_dn_dum dn_dum_req vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMddbp on_dn_dum off_dn_dum vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMddbn on_dn_dum off_dn_dum vss vss sg13_lv_nmos w=4u l=0.13u ng=1


* ============================================================================
* DN cascode gate drivers, vcn to vss
* ============================================================================

* At turn-on a follower from vdd lifts each gate and slows to a stop as its
* source nears vcn, one replica Vgs below its gate. Most of the gate charge
* comes from vdd, and the gate never overshoots vcn, which sinks only its
* 5 uA standing current. The hold device settles the rest from vcn.
*
* A follower left on at rest runs against its hold, so the line carries a
* standing current that its own replica sets, 3 to 4 uA at fast. On vcp that
* loop left the operating point without a solution at fast. Each follower
* therefore conducts only while the other cascode of its side is on or has
* been off for less than about 0.4 ns, a window that outlasts the
* make-before-break overlap and closes at rest.
XMgdo1 gate_dn_out off_dn_out vcn vcn sg13_lv_pmos w=8u l=0.13u ng=2        $ hold at vcn, own well, Vsg only vcn
XMgdo3 gate_dn_out off_dn_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1        $ pull-down, full Vgs
XMvdo  dn_feed_out late_dn_dum vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3       $ window switch, wide for the follower's drain at 1.08 V
XMkdo  dn_lift_out off_dn_out dn_feed_out vdd sg13_lv_pmos w=12u l=0.13u ng=3 $ follower switch
XMfdo  dn_lift_out clamp_n gate_dn_out vss sg13_lv_nmos w=6u l=0.13u ng=2   $ follower, two replica fingers
XMgdd1 gate_dn_dum off_dn_dum vcn vcn sg13_lv_pmos w=8u l=0.13u ng=2
XMgdd3 gate_dn_dum off_dn_dum vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMvdd  dn_feed_dum late_dn_out vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
XMkdd  dn_lift_dum off_dn_dum dn_feed_dum vdd sg13_lv_pmos w=12u l=0.13u ng=3
XMfdd  dn_lift_dum clamp_n gate_dn_dum vss sg13_lv_nmos w=6u l=0.13u ng=2

* follower windows, low at once with the cascode and high 0.4 ns after it
XMldon late_dn_out on_dn_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1         $ fast fall
XMldop late_dn_out on_dn_out vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1        $ slow rise, 0.36 to 0.49 ns
XMlddn late_dn_dum on_dn_dum vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMlddp late_dn_dum on_dn_dum vdd vdd sg13_lv_pmos w=0.3u l=0.4u ng=1

* follower gate, one Vgs above vcn
XMrdn  clamp_n clamp_n vcn vss sg13_lv_nmos w=3u l=0.13u ng=1           $ replica finger
XMrdp  clamp_n gate_p vdd vdd sg13_lv_pmos w=1.7u l=2.4u ng=1           $ 0.5 uA into vcn
XCrdn  clamp_n vss cap_cmim w=16u l=16u                                  $ 0.38 pF against the followers' Cgs

* ============================================================================
* UP steering logic
* ============================================================================

* delay chain
XMue1p up_early_b up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        $ weak rise holds up_early over the reset
XMue1n up_early_b up vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMue2p up_early up_early_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMue2n up_early up_early_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMui1p up_nor1 up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMui1q up_nor2 up_early up_nor1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMui1s up_d1 stretch up_nor2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMui1c up_d1 up_cut_b up_nor2 vdd sg13_lv_pmos w=4u l=0.13u ng=1     $ cut, as fast as the stretch
XMui1n up_d1 up vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1          $ starts the window
XMui1o up_d1 up_early vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMui1k up_d1 up_d2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1           $ keeper, holds d1 while only stretch is high
XMui2p up_d2 up_d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                $ fanout 3, as every tap
XMui2n up_d2 up_d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMui3p up_d3 up_d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMui3n up_d3 up_d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMui4p up_d4 up_d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMui4n up_d4 up_d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMui5p up_d5 up_d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMui5n up_d5 up_d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tap loads
* d3 carries no request and d5 no next stage, so each gets the missing gate
* load and every stage of the chain has one delay.
XMul3p vdd up_d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                     $ request input
XMul3n vss up_d3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMul5p vdd up_d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                     $ chain input
XMul5n vss up_d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* out request, nand(up_d1, up_d5)
XMuon1 up_out_req up_d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMuon2 up_out_req up_d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMuon3 up_out_req up_d5 up_out_x vss sg13_lv_nmos w=2u l=0.13u ng=1     $ late input on top
XMuon4 up_out_x up_d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMuoap off_up_out up_out_req vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMuoan off_up_out up_out_req vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMuobp on_up_out off_up_out vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2       $ drives the driver gates
XMuobn on_up_out off_up_out vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* dum request, nand(up_d2, up_d4)
XMudn1 up_dum_req up_d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMudn2 up_dum_req up_d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMudn3 up_dum_req up_d4 up_dum_x vss sg13_lv_nmos w=2u l=0.13u ng=1     $ late input on top
XMudn4 up_dum_x up_d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMudap off_up_dum up_dum_req vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMudan off_up_dum up_dum_req vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMudbp on_up_dum off_up_dum vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMudbn on_up_dum off_up_dum vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* ============================================================================
* UP cascode gate drivers, vdd to vcp
* ============================================================================

* At turn-on a follower to vss drops each gate and slows to a stop as its
* source nears vcp, one replica Vsg above its gate. Most of the gate charge
* goes to vss, and the gate never undershoots vcp. A kick straight to vss
* undershot, and the pass devices refilled the gate from vcp while it was
* still on, a draw the standing source of vcp cannot meet at 200 MHz.
* Each follower conducts only within its window, as on the DN side.
*
* The UP follower keeps the width it had for 110 um cascodes, six times the
* DN follower's, because halved with the gate it turned UP on late at every
* corner. The followers and their replica sit in wells on their sources. With
* the bulk on vdd the replica had no headroom below vcp at slow.
XMgup1 gate_up_out on_up_out vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2         $ pull-up to vdd, full Vsg
XMgup3 gate_up_out on_up_out vcp vss sg13_lv_nmos w=8u l=0.13u ng=2         $ hold at vcp, Vgs only vdd - vcp
XMkuo  up_drop_out on_up_out up_sink_out vss sg13_lv_nmos w=12u l=0.13u ng=3 $ follower switch, a third of the follower
XMvuo  up_sink_out late_up_dum vss vss sg13_lv_nmos w=12u l=0.13u ng=3       $ window switch
XMfuo  up_drop_out clamp_p gate_up_out gate_up_out sg13_lv_pmos w=36u l=0.13u ng=9 $ follower, nine replica fingers, own well
XMgud1 gate_up_dum on_up_dum vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMgud3 gate_up_dum on_up_dum vcp vss sg13_lv_nmos w=8u l=0.13u ng=2
XMkud  up_drop_dum on_up_dum up_sink_dum vss sg13_lv_nmos w=12u l=0.13u ng=3
XMvud  up_sink_dum late_up_out vss vss sg13_lv_nmos w=12u l=0.13u ng=3
XMfud  up_drop_dum clamp_p gate_up_dum gate_up_dum sg13_lv_pmos w=36u l=0.13u ng=9

* follower windows, high at once with the cascode and low 0.4 ns after it
XMluop late_up_out off_up_out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ fast rise
XMluon late_up_out off_up_out vss vss sg13_lv_nmos w=0.3u l=2u ng=1         $ slow fall, 0.37 to 0.40 ns
XMludp late_up_dum off_up_dum vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMludn late_up_dum off_up_dum vss vss sg13_lv_nmos w=0.3u l=2u ng=1

* follower gate, one Vsg below vcp
* The sink takes its bias from ibp, not from gate_n. On gate_n it closed a
* loop through both lines and both replicas, since gate_n follows vcn while
* the nmos reference cascode runs in triode, and that loop left the operating
* point without a solution at ff and -40 C.
XMrup  clamp_p clamp_p vcp vcp sg13_lv_pmos w=4u l=0.13u ng=1           $ replica finger, own well
XMrsrc clamp_bias ibp vdd vdd sg13_lv_pmos w=1.05u l=1.2u ng=1          $ half an input unit, 0.6 uA
XMrdio clamp_bias clamp_bias vss vss sg13_lv_nmos w=1.05u l=3u ng=1     $ sink density as before
XMrun  clamp_p clamp_bias vss vss sg13_lv_nmos w=1.05u l=3u ng=1        $ 1:1, 0.6 uA from vcp
XCrup  clamp_p vss cap_cmim w=16u l=16u                                  $ 0.38 pF against the followers' Cgs

.ends cp
