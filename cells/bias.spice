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
XMhvfeed  hvgate   pgate    vdd      vdd      sg13_lv_pmos w=7u     l=1u     ng=1      $ 5 uA copy
XMhvdiode hvgate   hvgate   vss      vss      sg13_hv_nmos w=25u    l=3u     ng=1      $ gm/ID 13 at 5 uA, L 3 for output resistance

* vddio mirror
XMiofeed  iogate   hvgate   vss      vss      sg13_hv_nmos w=12.5u  l=3u     ng=1      $ 2.5 uA, half copy to save vddio power
XMiodiode iogate   iogate   vddio    vddio    sg13_hv_pmos w=11.65u l=1u     ng=1      $ gm/ID 13 at 2.5 uA

* -----------------------------------------------------------------------------
* Cascode replicas
* -----------------------------------------------------------------------------

* NMOS replica
XMnfeed   ncas     pgate    vdd      vdd      sg13_lv_pmos w=7u     l=1u     ng=1      $ 5 uA copy
XMncrep   ncas     ncas     nrep     vss      sg13_lv_nmos w=3.6u   l=0.25u  ng=1      $ pump NMOS cascode density, gm/ID 22
XMnsrep   nrep     ncas     vss      vss      sg13_lv_nmos w=1.05u  l=3u     ng=1      $ triode, 0.23 V under the cascode at 105 C

* PMOS replica
XMpsrep   prep     pcas     vdd      vdd      sg13_lv_pmos w=2.8u   l=1.2u   ng=1      $ triode, 0.23 V under the cascode at 105 C
XMpcrep   pcas     pcas     prep     prep     sg13_lv_pmos w=11u    l=0.25u  ng=1      $ pump PMOS cascode density, gm/ID 22
XMpsink   pcas     iref     vss      vss      sg13_lv_nmos w=5.25u  l=3u     ng=1      $ half unit, 5 uA

* -----------------------------------------------------------------------------
* vcn line
* -----------------------------------------------------------------------------

* error amplifier
XMntail   ntail    iogate   vddio    vddio    sg13_hv_pmos w=11.65u l=1u     ng=1      $ 2.5 uA copy
XMnref    nmirror  ncas     ntail    ntail    sg13_hv_pmos w=18.3u  l=1u     ng=2      $ gm/ID 18 at 1.25 uA
XMnsense  ngate    vcn      ntail    ntail    sg13_hv_pmos w=18.3u  l=1u     ng=2      $ gm/ID 18 at 1.25 uA
XMnload1  nmirror  nmirror  vss      vss      sg13_hv_nmos w=1.3u   l=1u     ng=1      $ gm/ID 12 at 1.25 uA
XMnload2  ngate    nmirror  vss      vss      sg13_hv_nmos w=1.3u   l=1u     ng=1      $ gm/ID 12 at 1.25 uA

* The gate capacitor sets the dominant pole, 3 MHz with the pair gm, well
* below the follower pole of the line capacitance.
XCngate   ngate    vss      cap_cmim     w=26u    l=26u                                $ 1 pF

* follower
* The standing sink lets the line absorb up to 20 uA, in case the pump's
* turn-on kick from vdd returns more charge to vcn than its drivers take.
XMnfol    vdd      ngate    vcn      vss      sg13_lv_nmos w=40u    l=0.5u   ng=4      $ 20 uA idle, 50 uA within the gate range
XMnfsink  vcn      iref     vss      vss      sg13_lv_nmos w=21u    l=3u     ng=4      $ two units, 20 uA

* -----------------------------------------------------------------------------
* vcp line
* -----------------------------------------------------------------------------

* error amplifier
XMptail   ptail    iogate   vddio    vddio    sg13_hv_pmos w=11.65u l=1u     ng=1      $ 2.5 uA copy
XMpsense  pmirror  vcp      ptail    ptail    sg13_hv_pmos w=18.3u  l=1u     ng=2      $ gm/ID 18 at 1.25 uA
XMpref    pgatedrv pcas     ptail    ptail    sg13_hv_pmos w=18.3u  l=1u     ng=2      $ gm/ID 18 at 1.25 uA
XMpload1  pmirror  pmirror  vss      vss      sg13_hv_nmos w=1.3u   l=1u     ng=1      $ gm/ID 12 at 1.25 uA
XMpload2  pgatedrv pmirror  vss      vss      sg13_hv_nmos w=1.3u   l=1u     ng=1      $ gm/ID 12 at 1.25 uA

* sink with Miller compensation
* The standing source lets the line deliver up to 30 uA, because the pump's
* turn-on kick toward vss draws a net current from vcp (19 uA at 240 MHz, tt).
XMpsinkcs vcp      pgatedrv vss      vss      sg13_hv_nmos w=20u    l=1u     ng=2      $ 30 uA idle, hv for the amplifier swing
XMpfsrc   vcp      pgate    vdd      vdd      sg13_lv_pmos w=42u    l=1u     ng=6      $ 30 uA, six copies
XCmiller  vcp      pgatedrv cap_cmim     w=26u    l=26u                                $ 1 pF, 3 MHz with the pair gm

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
XMbuf     ibuf     hvgate   vss      vss      sg13_hv_nmos w=25u    l=3u     ng=1      $ 5 uA copy of the hv diode

.ends bias
