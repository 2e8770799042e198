* -----------------------------------------------------------------------------
* bias.spice  Cascoded bias mirror and regulated cascode gate lines
* -----------------------------------------------------------------------------

.subckt bias iref ibp vcn vcp ibuf iload vdd vddio vss

* -----------------------------------------------------------------------------
* Reference and core mirror
* -----------------------------------------------------------------------------

* reference diode
* The cascode puts the reference drain at the level of the output sinks, and
* while ncas is still low the gate rises to vdd, so there is no zero state.
XMref     refsrc   iref     vss      vss      sg13_lv_nmos w=10.5u  l=3u     ng=1      $ pump source unit, gm/ID 13 at 10 uA
XMrefc    iref     ncas     refsrc   vss      sg13_lv_nmos w=7.2u   l=0.25u  ng=1      $ pump cascode density at 10 uA

* pmos mirror feed
XMfeed    pgate    iref     vss      vss      sg13_lv_nmos w=5.25u  l=3u     ng=1      $ half unit, 5 uA
XMpdiode  pgate    pgate    vdd      vdd      sg13_lv_pmos w=7u     l=1u     ng=1      $ gm/ID 13 at 5 uA

* hv gate diode
XMhvfeed  hvgate   pgate    vdd      vdd      sg13_lv_pmos w=3.5u   l=1u     ng=1      $ 2.5 uA, half copy
XMhvdiode hvgate   hvgate   vss      vss      sg13_hv_nmos w=12.5u  l=3u     ng=1      $ gm/ID 13 at 2.5 uA, L 3 for output resistance

* vddio mirror
XMiofeed  iogate   hvgate   vss      vss      sg13_hv_nmos w=5u     l=3u     ng=1      $ 1 uA, sets both error amplifier tails
XMiodiode iogate   iogate   vddio    vddio    sg13_hv_pmos w=4.66u  l=1u     ng=1      $ gm/ID 13 at 1 uA

* -----------------------------------------------------------------------------
* Cascode gate replicas
* -----------------------------------------------------------------------------

* Each level comes from one diode at 5 uA, much denser than the pump cascode.
* Its gate voltage follows the corner shifts of the source Vdsat more closely
* than a triode replica, so every source and cascode keeps about 20 mV of
* margin at both window ends from slow to fast.

* NMOS level
XMnfeed   ncas     pgate    vdd      vdd      sg13_lv_pmos w=7u     l=1u     ng=1      $ 5 uA copy
XMnrep    ncas     ncas     vss      vss      sg13_lv_nmos w=0.3u   l=0.75u  ng=1      $ vcn 0.54 V at tt, 0.49 V at fast

* PMOS level
XMprep    pcas     pcas     vdd      vdd      sg13_lv_pmos w=0.75u  l=0.5u   ng=1      $ vdd - 0.62 V at tt, vdd - 0.55 V at fast
XMpsink   pcas     iref     vss      vss      sg13_lv_nmos w=5.25u  l=3u     ng=1      $ half unit, 5 uA

* -----------------------------------------------------------------------------
* vcn line
* -----------------------------------------------------------------------------

* error amplifier
XMntail   ntail    iogate   vddio    vddio    sg13_hv_pmos w=4.66u  l=1u     ng=1      $ 1 uA copy
XMnsense  nmirror  vcn      ntail    ntail    sg13_hv_pmos w=15.4u  l=2u     ng=2      $ gm/ID 18 at 0.5 uA, L 2 for offset
XMnref    ngatedrv ncas     ntail    ntail    sg13_hv_pmos w=15.4u  l=2u     ng=2      $ gm/ID 18 at 0.5 uA, L 2 for offset
XMnload1  nmirror  nmirror  vss      vss      sg13_hv_nmos w=1.2u   l=2u     ng=1      $ gm/ID 12 at 0.5 uA
XMnload2  ngatedrv nmirror  vss      vss      sg13_hv_nmos w=1.2u   l=2u     ng=1      $ gm/ID 12 at 0.5 uA

* sink with Miller compensation
XMnsinkcs vcn      ngatedrv vss      vss      sg13_hv_nmos w=20u    l=1u     ng=2      $ 25 uA within the gate range, hv for the amplifier swing
XCnmiller vcn      ngatedrv cap_cmim     w=26u    l=26u                                $ 1 pF, 1.4 MHz with the pair gm

* push source
* A half-size copy of the sink current is subtracted from 2.5 uA and the rest
* is mirrored 1:8 into vcn. The line then sources up to 20 uA as the sink
* turns off, in case the pump draws charge from vcn instead of returning it,
* and idles with about 5 uA in both devices.
XMnsplit  nsplit   pgate    vdd      vdd      sg13_lv_pmos w=3.5u   l=1u     ng=1      $ 2.5 uA, half copy
XMncopy   nsplit   ngatedrv vss      vss      sg13_hv_nmos w=10u    l=1u     ng=1      $ half of the sink, same fingers
XMnsdiode nsplit   nsplit   vss      vss      sg13_lv_nmos w=1u     l=1u     ng=1      $ gm/ID 13 at 2.5 uA
XMnsflip  npush    nsplit   vss      vss      sg13_lv_nmos w=1u     l=1u     ng=1      $ 1:1
XMnpdiode npush    npush    vdd      vdd      sg13_lv_pmos w=3.5u   l=1u     ng=1      $ gm/ID 13 at 2.5 uA
XMnpush   vcn      npush    vdd      vdd      sg13_lv_pmos w=28u    l=1u     ng=4      $ 1:8, 20 uA

* -----------------------------------------------------------------------------
* vcp line
* -----------------------------------------------------------------------------

* error amplifier
XMptail   ptail    iogate   vddio    vddio    sg13_hv_pmos w=4.66u  l=1u     ng=1      $ 1 uA copy
XMpsense  pmirror  vcp      ptail    ptail    sg13_hv_pmos w=15.4u  l=2u     ng=2      $ gm/ID 18 at 0.5 uA, L 2 for offset
XMpref    pgatedrv pcas     ptail    ptail    sg13_hv_pmos w=15.4u  l=2u     ng=2      $ gm/ID 18 at 0.5 uA, L 2 for offset
XMpload1  pmirror  pmirror  vss      vss      sg13_hv_nmos w=1.2u   l=2u     ng=1      $ gm/ID 12 at 0.5 uA
XMpload2  pgatedrv pmirror  vss      vss      sg13_hv_nmos w=1.2u   l=2u     ng=1      $ gm/ID 12 at 0.5 uA

* source with Miller compensation
XMpsrccs  vcp      pgatedrv vdd      vdd      sg13_hv_pmos w=120u   l=0.6u   ng=6      $ 35 uA at gm/ID 16 at slow, hv for the amplifier swing
XCpmiller vcp      pgatedrv cap_cmim     w=26u    l=26u                                $ 1 pF, 1.4 MHz with the pair gm

* pull sink
* A half-size copy of the source current is subtracted from 2.5 uA and the
* rest is mirrored 1:16 out of vcp. The line then sinks up to 30 uA as the
* source turns off, because at slow the pump pushes charge into vcp instead
* of drawing it, and idles with about 4 uA in both devices.
XMpcopy   psplit   pgatedrv vdd      vdd      sg13_hv_pmos w=60u    l=0.6u   ng=3      $ half of the source, same fingers
XMpsplit  psplit   iref     vss      vss      sg13_lv_nmos w=2.625u l=3u     ng=1      $ quarter unit, 2.5 uA
XMpsdiode psplit   psplit   vdd      vdd      sg13_lv_pmos w=3.5u   l=1u     ng=1      $ gm/ID 13 at 2.5 uA
XMpsflip  ppull    psplit   vdd      vdd      sg13_lv_pmos w=3.5u   l=1u     ng=1      $ 1:1
XMppdiode ppull    ppull    vss      vss      sg13_lv_nmos w=1u     l=1u     ng=1      $ gm/ID 13 at 2.5 uA
XMppull   vcp      ppull    vss      vss      sg13_lv_nmos w=16u    l=1u     ng=16     $ 1:16, 40 uA

* line decoupling
XCn1      vcn      vss      cap_cmim     w=26u    l=26u                                $ 1 pF
XCn2      vcn      vss      cap_cmim     w=26u    l=26u                                $ 1 pF
XCp1      vcp      vss      cap_cmim     w=26u    l=26u                                $ 1 pF
XCp2      vcp      vss      cap_cmim     w=26u    l=26u                                $ 1 pF

* -----------------------------------------------------------------------------
* Output sinks
* -----------------------------------------------------------------------------

* ibp sink
XMibp     ibpsrc   iref     vss      vss      sg13_lv_nmos w=10.5u  l=3u     ng=1      $ pump source unit, 10 uA
XMibpc    ibp      ncas     ibpsrc   vss      sg13_lv_nmos w=7.2u   l=0.25u  ng=1      $ pump cascode density at 10 uA

* iload sink
XMload    loadsrc  iref     vss      vss      sg13_lv_nmos w=10.5u  l=3u     ng=1      $ pump source unit, 10 uA
XMloadc   iload    ncas     loadsrc  vss      sg13_lv_nmos w=7.2u   l=0.25u  ng=1      $ pump cascode density at 10 uA

* ibuf sink
XMbuf     ibuf     hvgate   vss      vss      sg13_hv_nmos w=25u    l=3u     ng=1      $ 5 uA, twice the hv diode

.ends bias
