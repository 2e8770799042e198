* startup case: deck stand-in with the stated stop time and samples
.param stop_time=30u
.param samples=1501
.param ramp_end=10u
.include cells.spice
XMtop    vcn vcn vdd vdd  sg13_lv_pmos w=4u l=2u
Xblock   vdd vcn vddio ibuf 0  block
.end
