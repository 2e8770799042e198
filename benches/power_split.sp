* power_split bench: supply power of each block at 100 MHz and zero phase
* =============================================================================
* power_split.sp    the power bench with one supply source for each block
* =============================================================================
* The blocks of drumcp.spice, each on its own copy of vdd and vddio, at the
* power bench's clocks and averaging window (cycles 10 to 20). The reference
* current's 10 uA is counted on its own line.

.include benches/frame.spice

* equal clocks, 50 ps edges, through 50 ohm
Vref_source  ref_source 0  PULSE(0 {vdd} 4.975n 50p 50p 4.95n 10n)
Vdiv_source  div_source 0  PULSE(0 {vdd} 4.975n 50p 50p 4.95n 10n)
Rref     ref_source  ref  50
Rdiv     div_source  div  50

* one source for each block and rail
Vcore    vdd_core    0    {vdd}
Vbias    vdd_bias    0    {vdd}
Vbiasio  vddio_bias  0    {vddio}
Vbuf     vdd_buf     0    {vdd}
Vbufio   vddio_buf   0    {vddio}
Vref     vdd_ref     0    {vdd}

* reference current, trim 01, VCO load, output held at vdd/2
Xiref    iref        vdd_ref  reference
Vtrim0   trim0       0    {vdd}
Vtrim1   trim1       0    0
XCvco    vctrl       0    cap_cmim w=18u l=18u
Vhold    vctrl       0    {vdd/2}

* the blocks and wire loads of drumcp.spice
Xcore    ref div vctrl dum ibp vcn vcp trim0 trim1 vdd_core 0         core
Xbias    iref ibp vcn vcp iogate iload vdd_bias vddio_bias 0          bias
Xbuf     vctrl dum dum iogate iload vdd_buf vddio_buf 0               buf
Xlf      vctrl 0                                                      lf
Cw_vctrl  vctrl   0  25f
Cw_dum    dum     0  10f
Cw_ibp    ibp     0  10f
Cw_vcn    vcn     0  10f
Cw_vcp    vcp     0  10f
Cw_iogate iogate  0   5f
Cw_iload  iload   0   5f

* TSPC nodes have no DC path at the operating point
.ic v(xcore.up) = 0 v(xcore.dn) = 0 v(xcore.up_drive) = 0 v(xcore.dn_drive) = 0
+    v(xcore.up_overlap) = 0 v(xcore.dn_overlap) = 0

.tran 50p 205n

.control
save i(vcore) i(vbias) i(vbiasio) i(vbuf) i(vbufio) i(vref) v(vdd_core) v(vddio_bias)
run
meas tran core_current avg i(vcore) from=105n to=205n
let core_uw = -core_current * v(vdd_core)[0] * 1e6
echo "core_uw = $&core_uw"
meas tran bias_current avg i(vbias) from=105n to=205n
let bias_uw = -bias_current * v(vdd_core)[0] * 1e6
echo "bias_uw = $&bias_uw"
meas tran bias_io_current avg i(vbiasio) from=105n to=205n
let bias_io_uw = -bias_io_current * v(vddio_bias)[0] * 1e6
echo "bias_io_uw = $&bias_io_uw"
meas tran buf_current avg i(vbuf) from=105n to=205n
let buf_uw = -buf_current * v(vdd_core)[0] * 1e6
echo "buf_uw = $&buf_uw"
meas tran buf_io_current avg i(vbufio) from=105n to=205n
let buf_io_uw = -buf_io_current * v(vddio_bias)[0] * 1e6
echo "buf_io_uw = $&buf_io_uw"
meas tran reference_current avg i(vref) from=105n to=205n
let reference_uw = -reference_current * v(vdd_core)[0] * 1e6
echo "reference_uw = $&reference_uw"
let total = core_uw + bias_uw + bias_io_uw + buf_uw + buf_io_uw + reference_uw
echo "total_uw = $&total"
rusage time
.endc

.end
