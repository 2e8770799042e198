* =============================================================================
* pfd.spice    TSPC phase-frequency detector
* =============================================================================
* Topology after "TSPC-PFD: TSPC-Based Low-Power High-Resolution CMOS Phase
* Frequency Detector", sections III and IV.
*
* Each reset pair puts the other flip-flop's output on the upper device. When
* a flip-flop sets, its own output then turns on only the lower device, whose
* drain is already discharged, so the held first-stage node never shares
* charge with the stack.
*
* The reset overlap is the path from the delayed outputs through the first
* stage, the second stage and three inverters. The second-stage pull-up and the first inverter are
* kept small to place the overlap inside its window at every corner, and the
* last inverter is wide so that the pump's input load moves it little.

.subckt pfd ref div up dn vdd vss

* -----------------------------------------------------------------------------
* Reference flip-flop
* -----------------------------------------------------------------------------

* precharge and reset
XMP1U first_up   ref        vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ weak, the reset pair must win while ref is low
XMN2U first_up   dn_late    reset_up vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ series pair, about twice the precharge drive
XMN3U reset_up   up_late    vss      vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ matches XMN2U

* evaluate
XMP4U second_up  first_up   vdd      vdd sg13_lv_pmos w=0.4u l=0.13u ng=1  $ slow rise at FO3, part of the reset delay
XMN5U second_up  ref        foot_up  vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ stacked pair, FO1 fall
XMN6U foot_up    first_up   vss      vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ matches XMN5U

* output inverters
XMP7U buffer1_up second_up  vdd      vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum load on the dynamic node
XMN7U buffer1_up second_up  vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP8U buffer2_up buffer1_up vdd      vdd sg13_lv_pmos w=1.4u l=0.13u ng=1  $ fanout 3 into XMP9U
XMN8U buffer2_up buffer1_up vss      vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XMP9U up         buffer2_up vdd      vdd sg13_lv_pmos w=4u   l=0.13u ng=1  $ fanout 1 to 2 into pump inputs and reset gates
XMN9U up         buffer2_up vss      vss sg13_lv_nmos w=2u   l=0.13u ng=1

* -----------------------------------------------------------------------------
* Divided-clock flip-flop
* -----------------------------------------------------------------------------

* precharge and reset
XMP1D first_dn   div        vdd      vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ weak, the reset pair must win while div is low
XMN2D first_dn   up_late    reset_dn vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ series pair, about twice the precharge drive
XMN3D reset_dn   dn_late    vss      vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ matches XMN2D

* evaluate
XMP4D second_dn  first_dn   vdd      vdd sg13_lv_pmos w=0.4u l=0.13u ng=1  $ slow rise at FO3, part of the reset delay
XMN5D second_dn  div        foot_dn  vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ stacked pair, FO1 fall
XMN6D foot_dn    first_dn   vss      vss sg13_lv_nmos w=1u   l=0.13u ng=1  $ matches XMN5D

* output inverters
XMP7D buffer1_dn second_dn  vdd      vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ minimum load on the dynamic node
XMN7D buffer1_dn second_dn  vss      vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP8D buffer2_dn buffer1_dn vdd      vdd sg13_lv_pmos w=1.4u l=0.13u ng=1  $ fanout 3 into XMP9D
XMN8D buffer2_dn buffer1_dn vss      vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XMP9D dn         buffer2_dn vdd      vdd sg13_lv_pmos w=4u   l=0.13u ng=1  $ fanout 1 to 2 into pump inputs and reset gates
XMN9D dn         buffer2_dn vss      vss sg13_lv_nmos w=2u   l=0.13u ng=1

* reset delay
* Both reset pairs take delayed copies of both outputs, so each flip-flop is
* reset at the later of the two delayed edges and the overlap stays one delay
* long on either side of zero phase. The longer overlap lets every steering
* edge of the pump settle inside the shortest pulse.
XMRU1P up_delay  up        vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1      $ L 0.5 sets about 220 ps for the pair at tt
XMRU1N up_delay  up        vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMRU2P up_late   up_delay  vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
XMRU2N up_late   up_delay  vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMRD1P dn_delay  dn        vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1      $ matches the up chain
XMRD1N dn_delay  dn        vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMRD2P dn_late   dn_delay  vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
XMRD2N dn_late   dn_delay  vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

.ends
