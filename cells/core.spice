* ----------------------------------------------------------------------------
* core.spice  phase-frequency detector with charge pump
* ----------------------------------------------------------------------------

.subckt core ref div out dum ibp vcn vcp trim0 trim1 vdd vss

Xpfd ref div up dn up_drive dn_drive up_overlap dn_overlap vdd vss pfd
Xcp  up_drive dn_drive up_overlap dn_overlap out dum ibp vcn vcp trim0 trim1 vdd vss cp

.ends core
