* ortrip start-up bench
* ============================================================================
* startup.spice  10 us VIN ramp at 0.1 mA, bias included
* ============================================================================
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip_core.spice
.include $ROOT/spice/ortrip.spice

xboard  supply vin vout vsns refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns ortrip

vsupply supply 0 pwl(0 0 10u {vdd})
vref    refsrc 0 0.6

* 0.1 mA sink that gives way below 0.2 V, as an on-chip load does
bload   vout 0 i = 0.1m * min(max(v(vout) / 0.2, 0), 1)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(xdut.g) i(vsupply))
tran 20n 300u
let vsg = v(vin) - v(xdut.g)
let vsd = v(vin) - v(vout)
* the VIN current carries the pass current and 0.3 mA of bias
let input_ma = -1e3 * i(vsupply)
meas tran vout_peak_v       max v(vout)
meas tran input_peak_ma     max input_ma
meas tran pass_vsg_peak_v   max vsg
meas tran pass_vsd_peak_v   max vsd
linearize v(vout)
wrdata startup.dat v(vout)
.endc
.end
