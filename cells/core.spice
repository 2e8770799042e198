* ----------------------------------------------------------------------------
* core.spice  phase-frequency detector with charge pump
* ----------------------------------------------------------------------------

.subckt core ref div out dum ibp vcn vcp trim0 trim1 vdd vss

Xpfd ref div up dn vdd vss pfd
Xcp  up dn out dum ibp vcn vcp trim0 trim1 vdd vss cp

.ends core
