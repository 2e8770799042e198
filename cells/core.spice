* ----------------------------------------------------------------------------
* core.spice  phase-frequency detector with charge pump
* ----------------------------------------------------------------------------

.subckt core ref div out dum ibp vcn vcp trim0 trim1 vdd vss

Xpfd ref div up dn vdd vss pfd
Xcp  up dn out dum ibp vcn vcp trim0 trim1 vdd vss cp

* wire loads
* About 50 um of Metal2 from the pfd outputs to the steering logic, at
* 0.1 fF/um, with the same again for crossings and vias.
Cw_up  up  vss 10f
Cw_dn  dn  vss 10f

.ends core
