* =============================================================================
* drumcp.spice    phase detector, charge pump, bias, buffer and filter
* =============================================================================
* Wire loads are estimated at 0.1 fF per um of Metal2 over the route lengths
* of a floor plan with the core beside the filter capacitors.

.subckt drumcp ref div trim0 trim1 iref vctrl vdd vddio vss

* blocks
Xcore   ref div vctrl dum ibp vcn vcp trim0 trim1 vdd vss  core
Xbias   iref ibp vcn vcp iogate iload vdd vddio vss        bias
Xbuf    vctrl dum dum iogate iload vdd vddio vss           buf
Xlf     vctrl vss                                          lf

* estimated wire loads
Cw_vctrl  vctrl  vss  25f    $ 250 um from core to filter and buffer
Cw_dum    dum    vss  10f    $ 100 um from core to buffer
Cw_ibp    ibp    vss  10f    $ 100 um from core to bias
Cw_vcn    vcn    vss  10f    $ 100 um from bias to core
Cw_vcp    vcp    vss  10f    $ 100 um from bias to core
Cw_iogate iogate vss   5f    $ 50 um from bias to buffer
Cw_iload  iload  vss   5f    $ 50 um from bias to buffer

.ends drumcp
