* ----------------------------------------------------------------------------
* cp.spice  steered cascode charge pump with trim
* ----------------------------------------------------------------------------

.subckt cp up dn out dum ibp vcn vcp trim0 trim1 vdd vss

* ============================================================================
* Input diode and trim mirror
* ============================================================================

* input diode, eight units
* The input units are 5 % wider than the branch units. That cancels the
* higher Vds of the branches (2.4 %) and the 10.2 uA that bias sinks.
XMin1  ibp ibp vdd vdd sg13_lv_pmos w=2.2u l=1.2u ng=1     $ gm/ID 13 at 1.25 uA, L as source unit
XMin2  ibp ibp vdd vdd sg13_lv_pmos w=2.2u l=1.2u ng=1
XMin3  ibp ibp vdd vdd sg13_lv_pmos w=2.2u l=1.2u ng=1
XMin4  ibp ibp vdd vdd sg13_lv_pmos w=2.2u l=1.2u ng=1
XMin5  ibp ibp vdd vdd sg13_lv_pmos w=2.2u l=1.2u ng=1
XMin6  ibp ibp vdd vdd sg13_lv_pmos w=2.2u l=1.2u ng=1
XMin7  ibp ibp vdd vdd sg13_lv_pmos w=2.2u l=1.2u ng=1
XMin8  ibp ibp vdd vdd sg13_lv_pmos w=2.2u l=1.2u ng=1

* fixed branches, seven units
XMtr1  gate_n ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1  $ branch unit, 1.25 uA
XMtr2  gate_n ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtr3  gate_n ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtr4  gate_n ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtr5  gate_n ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtr6  gate_n ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtr7  gate_n ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1

* switched branches, one unit on trim0 and two on trim1
* The switches sit in the mirror branches, outside the pump stack, so the
* trim never adds a drop to the output path.
XMtt0  trim0_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMts0  gate_n trim0_b trim0_drain vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ switch, minimum L, full Vsg
XMtt1  trim1_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMtt2  trim1_drain ibp vdd vdd sg13_lv_pmos w=2.1u l=1.2u ng=1
XMts1  gate_n trim1_b trim1_drain vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ switch, minimum L, full Vsg

* trim inverters
XMti0p trim0_b trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           $ minimum, static
XMti0n trim0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMti1p trim1_b trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMti1n trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ============================================================================
* NMOS reference, leg and DN source
* ============================================================================

* reference diode, cascoded to match the source drain
XMnref  ref_drain gate_n vss vss sg13_lv_nmos w=10.5u l=3u ng=1          $ gm/ID 13 at 10 uA, L 3 for matching area
XMnrefc gate_n vcn ref_drain vss sg13_lv_nmos w=7.2u l=0.25u ng=1       $ one cascode finger, one fifth of the current

* leg into the PMOS diode
XMnleg  leg_drain gate_n vss vss sg13_lv_nmos w=10.5u l=3u ng=1          $ source unit, matched to DN
XMnlegc gate_p vcn leg_drain vss sg13_lv_nmos w=7.2u l=0.25u ng=1       $ one cascode finger, one fifth of the current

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

* PMOS diode, cascoded to match the source drain
XMpd   diode_drain gate_p vdd vdd sg13_lv_pmos w=17u l=1.2u ng=1         $ gm/ID 13 at 10 uA, 20 um2 for matching
XMpdc  gate_p vcp diode_drain vdd sg13_lv_pmos w=22u l=0.25u ng=2       $ two cascode fingers, one fifth of the current

* UP source, five units
XMup1  up_drain gate_p vdd vdd sg13_lv_pmos w=17u l=1.2u ng=1            $ source unit
XMup2  up_drain gate_p vdd vdd sg13_lv_pmos w=17u l=1.2u ng=1
XMup3  up_drain gate_p vdd vdd sg13_lv_pmos w=17u l=1.2u ng=1
XMup4  up_drain gate_p vdd vdd sg13_lv_pmos w=17u l=1.2u ng=1
XMup5  up_drain gate_p vdd vdd sg13_lv_pmos w=17u l=1.2u ng=1

* UP switched cascodes
* Every PMOS cascode uses 11 um fingers, because fingers of 20 um and more
* fall in a model bin with a threshold 75 mV higher.
XMupo  out gate_up_out up_drain vdd sg13_lv_pmos w=110u l=0.25u ng=10   $ gm/ID 22 at 50 uA
XMupd  dum gate_up_dum up_drain vdd sg13_lv_pmos w=110u l=0.25u ng=10   $ gm/ID 22 at 50 uA
* ============================================================================
* DN steering logic
* ============================================================================

* The out cascode is requested from dn_d1 to dn_d5 and the dum cascode is
* released over dn_d3 alone. The dum window then lasts exactly as long as dn,
* and each edge keeps two inverter delays of make-before-break.

* delay chain
XMdi1p dn_d1 dn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1                   $ 2.25 um load on the pfd, equal to up
XMdi1n dn_d1 dn vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMdi2p dn_d2 dn_d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMdi2n dn_d2 dn_d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMdi3p dn_d3 dn_d2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1              $ drives the dum request
XMdi3n dn_d3 dn_d2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMdi4p dn_d4 dn_d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMdi4n dn_d4 dn_d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMdi5p dn_d5 dn_d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMdi5n dn_d5 dn_d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* out request, nand(dn_d1, dn_d5)
XMdon1 on_dn_out dn_d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdon2 on_dn_out dn_d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMdon3 on_dn_out dn_d1 dn_out_x vss sg13_lv_nmos w=1u l=0.13u ng=1       $ series pair, twice the inverter
XMdon4 dn_out_x dn_d5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* dum request
XMdunp off_dn_dum dn_d3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1           $ drives 12 um of driver gate
XMdunn off_dn_dum dn_d3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* turn-on kicks, low for one inverter delay
XMdko1 dn_kick_out dn_d2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMdko2 dn_kick_out dn_d3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMdko3 dn_kick_out dn_d2 dn_kick_out_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMdko4 dn_kick_out_x dn_d3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMdkd1 dn_kick_dum dn_d3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMdkd2 dn_kick_dum dn_d4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMdkd3 dn_kick_dum dn_d3 dn_kick_dum_x vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMdkd4 dn_kick_dum_x dn_d4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* local complements
XMdoip off_dn_out on_dn_out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ drives two driver gates
XMdoin off_dn_out on_dn_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMduip on_dn_dum off_dn_dum vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMduin on_dn_dum off_dn_dum vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* ============================================================================
* DN cascode gate drivers, vcn to vss
* ============================================================================

* The pull-up PMOS sits in its own well on vcn, because with the well on vdd
* its threshold would exceed the 0.58 V it is given.
XMgdo1 gate_dn_out off_dn_out vcn vcn sg13_lv_pmos w=8u l=0.13u ng=2     $ pull-up to vcn, Vsg only vcn
XMgdo2 vcn on_dn_out gate_dn_out vss sg13_lv_nmos w=3u l=0.13u ng=1      $ helper, strong at the start of the rise
XMgdo3 gate_dn_out off_dn_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1     $ pull-down, full Vgs
XMgdd1 gate_dn_dum off_dn_dum vcn vcn sg13_lv_pmos w=8u l=0.13u ng=2
XMgdd2 vcn on_dn_dum gate_dn_dum vss sg13_lv_nmos w=3u l=0.13u ng=1
XMgdd3 gate_dn_dum off_dn_dum vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* The kick lifts each gate toward vdd at turn-on, so most of its charge
* comes from vdd instead of vcn. An overshoot above vcn only opens the
* cascode further.
XMkdo  gate_dn_out dn_kick_out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ overshoot under 50 mV at tt
XMkdd  gate_dn_dum dn_kick_dum vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ============================================================================
* UP steering logic
* ============================================================================

* delay chain, timed as on the DN side
XMui1p up_d1 up vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1                   $ 2.25 um load on the pfd, equal to dn
XMui1n up_d1 up vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMui2p up_d2 up_d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMui2n up_d2 up_d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMui3p up_d3 up_d2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1              $ drives the dum request
XMui3n up_d3 up_d2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMui4p up_d4 up_d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMui4n up_d4 up_d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMui5p up_d5 up_d4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMui5n up_d5 up_d4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* out request, nand(up_d1, up_d5)
XMuon1 on_up_out up_d1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMuon2 on_up_out up_d5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMuon3 on_up_out up_d1 up_out_x vss sg13_lv_nmos w=3u l=0.13u ng=1       $ series pair, drives the 24 um helper
XMuon4 up_out_x up_d5 vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* dum request
XMudnp off_up_dum up_d3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1           $ drives 25 um of driver gate
XMudnn off_up_dum up_d3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* turn-on kicks, high for three inverter delays
XMuko1 up_kick_x up_d1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMuko2 up_kick_out up_d4 up_kick_x vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMuko3 up_kick_out up_d1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMuko4 up_kick_out up_d4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMukd1 up_kick_y up_d2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMukd2 up_kick_dum up_d5 up_kick_y vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XMukd3 up_kick_dum up_d2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMukd4 up_kick_dum up_d5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* local complements
XMuoip off_up_out on_up_out vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1       $ drives the 16 um pull-down
XMuoin off_up_out on_up_out vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMudip on_up_dum off_up_dum vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XMudin on_up_dum off_up_dum vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* ============================================================================
* UP cascode gate drivers, vdd to vcp
* ============================================================================

XMgup1 gate_up_out on_up_out vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2       $ pull-up to vdd, full Vsg
XMgup2 gate_up_out off_up_out vcp vdd sg13_lv_pmos w=16u l=0.13u ng=4      $ pull-down to vcp, weak near vcp
XMgup3 gate_up_out on_up_out vcp vss sg13_lv_nmos w=24u l=0.13u ng=6      $ helper near vcp
XMgud1 gate_up_dum on_up_dum vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMgud2 gate_up_dum off_up_dum vcp vdd sg13_lv_pmos w=16u l=0.13u ng=4
XMgud3 gate_up_dum on_up_dum vcp vss sg13_lv_nmos w=24u l=0.13u ng=6

* The pass devices to vcp have under 0.6 V of drive and stall above vcp at
* the slow corner. The kick pulls each gate toward vss at turn-on, and an
* undershoot below vcp only opens the cascode further.
XMkuo  gate_up_out up_kick_out vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 $ sets the charge at zero phase, tt
XMkud  gate_up_dum up_kick_dum vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1

.ends cp
