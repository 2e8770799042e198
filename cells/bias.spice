* -----------------------------------------------------------------------------
* bias.spice  Cascoded bias mirror and regulated cascode gate lines
* -----------------------------------------------------------------------------

.subckt bias_open iref ibp vcn vcp vcn_sense vcp_sense iogate iload vdd vddio vss

* -----------------------------------------------------------------------------
* Reference and core mirror
* -----------------------------------------------------------------------------

* reference diode
XMref     iref     iref     vss      vss      sg13_lv_nmos w=10.5u  l=3u     ng=1      $ pump source unit, gm/ID 13 at 10 uA

* pmos mirror feed
XMfeed    pgate    iref     vss      vss      sg13_lv_nmos w=5.25u  l=3u     ng=1      $ half unit, 5 uA
XMpdiode  pgate    pgate    vdd      vdd      sg13_lv_pmos w=7u     l=1u     ng=1      $ gm/ID 13 at 5 uA

* -----------------------------------------------------------------------------
* Sink cascode levels
* -----------------------------------------------------------------------------

* Every sink unit is cascoded so that its drain sits at the reference diode's
* Vgs, the reference's own drain voltage. The lv level is a cascode diode on a
* diode copy of the reference, fed from units rather than from pgate, which is
* 20 % low at slow. Quarter currents use four units in series, because narrower
* fingers fall in another model bin and sit 27 mV higher.
XMsunitc  sdiode   ncas     sunit1   vss      sg13_lv_nmos w=10u    l=4u     ng=1      $ on ncas, keeps the units near their own level
XMsunit1  sunit1   iref     sunit2   vss      sg13_lv_nmos w=10.5u  l=3u     ng=1      $ four units in series, 2.5 uA
XMsunit2  sunit2   iref     sunit3   vss      sg13_lv_nmos w=10.5u  l=3u     ng=1
XMsunit3  sunit3   iref     sunit4   vss      sg13_lv_nmos w=10.5u  l=3u     ng=1
XMsunit4  sunit4   iref     vss      vss      sg13_lv_nmos w=10.5u  l=3u     ng=1
XMsdiode  sdiode   sdiode   vdd      vdd      sg13_lv_pmos w=3.5u   l=1u     ng=1      $ gm/ID 13 at 2.5 uA
XMsfeed   scas     sdiode   vdd      vdd      sg13_lv_pmos w=3.5u   l=1u     ng=1      $ 1:1
XMscas    scas     scas     sbot     vss      sg13_lv_nmos w=10u    l=4u     ng=1      $ one lv cascode finger at 2.5 uA
XMsbot1   sbot     sbot     sstack1  vss      sg13_lv_nmos w=10.5u  l=3u     ng=1      $ four units in series, 2.5 uA
XMsbot2   sstack1  sbot     sstack2  vss      sg13_lv_nmos w=10.5u  l=3u     ng=1
XMsbot3   sstack2  sbot     sstack3  vss      sg13_lv_nmos w=10.5u  l=3u     ng=1
XMsbot4   sstack3  sbot     vss      vss      sg13_lv_nmos w=10.5u  l=3u     ng=1

* error amplifier and buffer tails
* The tail reference is shielded by an hv device with its gate on vdd, since
* its diode sits on vddio. Its gate line iogate also sets the buffer's tail,
* so the buffer needs no current of its own to bias it.
XMiofeed  iofeed   iref     iostack1 vss      sg13_lv_nmos w=10.5u  l=3u     ng=1      $ four units in series, 2.5 uA
XMiostk2  iostack1 iref     iostack2 vss      sg13_lv_nmos w=10.5u  l=3u     ng=1
XMiostk3  iostack2 iref     iostack3 vss      sg13_lv_nmos w=10.5u  l=3u     ng=1
XMiostk4  iostack3 iref     vss      vss      sg13_lv_nmos w=10.5u  l=3u     ng=1
XMioshld  iogate   vdd      iofeed   vss      sg13_hv_nmos w=5.2u   l=1u     ng=1      $ shield, drain on vddio
XMiodiode iogate   iogate   vddio    vddio    sg13_hv_pmos w=11.65u l=1u     ng=1      $ gm/ID 13 at 2.5 uA

* -----------------------------------------------------------------------------
* Line references
* -----------------------------------------------------------------------------

* Each level comes from one diode at 5 uA, much denser than the pump cascode.
* Its gate voltage follows the corner shifts of the source Vdsat more closely
* than a triode replica, so every source and cascode keeps about 20 mV of
* margin at both window ends from slow to fast.

* NMOS level
XMnfeed   ncas     pgate    vdd      vdd      sg13_lv_pmos w=7u     l=1u     ng=1      $ 5 uA copy
XMnrep    ncas     ncas     vss      vss      sg13_lv_nmos w=0.3u   l=0.75u  ng=1      $ vcn 0.54 V at tt, 0.49 V at fast

* PMOS level
XMprep    pcas     pcas     vdd      vdd      sg13_lv_pmos w=0.55u  l=0.5u   ng=1      $ vdd - 0.65 V at tt, vdd - 0.60 V at fast, splits the UP stack margin
XMpsink   pcas     iref     vss      vss      sg13_lv_nmos w=5.25u  l=3u     ng=1      $ half unit, 5 uA

* -----------------------------------------------------------------------------
* vcn line
* -----------------------------------------------------------------------------

* The pump draws the cascode drivers' charge from vcn at every corner, up to
* 16 uA at 240 MHz, so an amplifier-driven source pushes the load current and
* a fixed sink keeps it conducting. Each output stage is a single device, so
* the Miller loop around it has one pole.

* error amplifier
XMntail   ntail    iogate   vddio    vddio    sg13_hv_pmos w=4.66u  l=1u     ng=1      $ 1 uA copy
XMnsense  nmirror  vcn_sense ntail   ntail    sg13_hv_pmos w=15.4u  l=2u     ng=2      $ gm/ID 18 at 0.5 uA, L 2 for offset
XMnref    ndrive   ncas     ntail    ntail    sg13_hv_pmos w=15.4u  l=2u     ng=2      $ gm/ID 18 at 0.5 uA, L 2 for offset
XMnload1  nmirror  nmirror  vss      vss      sg13_hv_nmos w=1.2u   l=2u     ng=1      $ gm/ID 12 at 0.5 uA
XMnload2  ndrive   nmirror  vss      vss      sg13_hv_nmos w=1.2u   l=2u     ng=1      $ gm/ID 12 at 0.5 uA

* push source with Miller compensation
XMnpush   vcn      ndrive   vdd      vdd      sg13_hv_pmos w=96u    l=0.6u   ng=8      $ 25 uA at slow within the gate range, hv for the amplifier swing
XCnmiller vcn      ndrive   cap_cmim     w=26u    l=26u                                $ 1 pF, 1.4 MHz with the pair gm

* standing sink
XMnkeep1  vcn      iref     nkeep    vss      sg13_lv_nmos w=10.5u  l=3u     ng=1      $ two units in series, 5 uA
XMnkeep2  nkeep    iref     vss      vss      sg13_lv_nmos w=10.5u  l=3u     ng=1

* -----------------------------------------------------------------------------
* vcp line
* -----------------------------------------------------------------------------

* The pump pushes charge into vcp at slow and draws about 4 uA at fast and
* 200 MHz, so an amplifier-driven sink takes up to 30 uA and a fixed 10 uA
* source covers the draw and keeps the sink conducting.

* error amplifier
XMptail   ptail    iogate   vddio    vddio    sg13_hv_pmos w=4.66u  l=1u     ng=1      $ 1 uA copy
XMpsense  pmirror  vcp_sense ptail   ptail    sg13_hv_pmos w=15.4u  l=2u     ng=2      $ gm/ID 18 at 0.5 uA, L 2 for offset
XMpref    pdrive   pcas     ptail    ptail    sg13_hv_pmos w=15.4u  l=2u     ng=2      $ gm/ID 18 at 0.5 uA, L 2 for offset
XMpload1  pmirror  pmirror  vss      vss      sg13_hv_nmos w=1.2u   l=2u     ng=1      $ gm/ID 12 at 0.5 uA
XMpload2  pdrive   pmirror  vss      vss      sg13_hv_nmos w=1.2u   l=2u     ng=1      $ gm/ID 12 at 0.5 uA

* pull sink with Miller compensation
XMppull   vcp      pdrive   vss      vss      sg13_hv_nmos w=20u    l=0.6u   ng=2      $ 45 uA at slow within the gate range, hv for the amplifier swing
XCpmiller vcp      pdrive   cap_cmim     w=26u    l=26u                                $ 1 pF, 1.4 MHz with the pair gm

* standing source
XMpkeep1  vcp      pgate    vdd      vdd      sg13_lv_pmos w=7u     l=1u     ng=1      $ 5 uA copy
XMpkeep2  vcp      pgate    vdd      vdd      sg13_lv_pmos w=7u     l=1u     ng=1      $ 5 uA copy

* line decoupling
XCn1      vcn      vss      cap_cmim     w=26u    l=26u                                $ 1 pF
XCn2      vcn      vss      cap_cmim     w=26u    l=26u                                $ 1 pF
XCp1      vcp      vss      cap_cmim     w=26u    l=26u                                $ 1 pF
XCp2      vcp      vss      cap_cmim     w=26u    l=26u                                $ 1 pF

* -----------------------------------------------------------------------------
* Output sinks
* -----------------------------------------------------------------------------

* ibp sink
XMibp     ibpsrc   iref     vss      vss      sg13_lv_nmos w=10.5u  l=3u     ng=1      $ unit, 10 uA
XMibpc    ibp      scas     ibpsrc   vss      sg13_lv_nmos w=40u    l=4u     ng=4      $ four lv cascode fingers

* iload sink
* The buffer's load diode needs no precise current, so two units in series
* give it 5 uA.
XMload1   loadsrc  iref     loadstk  vss      sg13_lv_nmos w=10.5u  l=3u     ng=1      $ two units in series, 5 uA
XMload2   loadstk  iref     vss      vss      sg13_lv_nmos w=10.5u  l=3u     ng=1
XMloadc   iload    scas     loadsrc  vss      sg13_lv_nmos w=20u    l=4u     ng=2      $ two lv cascode fingers

.ends bias_open

* -----------------------------------------------------------------------------
* Closed block
* -----------------------------------------------------------------------------

.subckt bias iref ibp vcn vcp iogate iload vdd vddio vss
Xopen     iref ibp vcn vcp vcn vcp iogate iload vdd vddio vss  bias_open
.ends bias
