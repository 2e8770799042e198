* -----------------------------------------------------------------------------
* startup_cells.spice  two-level netlist for the stress search
* -----------------------------------------------------------------------------

.subckt inner top bottom vss
XMhv     top  bottom top  top  sg13_hv_pmos w=1u l=1u
.ends inner

.subckt block supply line high sink vss
XMlv     line supply vss vss  sg13_lv_nmos w=1u l=1u    $ spans vdd to vss
Xinner   high sink vss  inner
XCline   line vss  cap_cmim w=10u l=10u
.ends block
