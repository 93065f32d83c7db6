* ortrip regulation bench
* ============================================================================
* regulation.spice  VOUT over load at one VIN
* ============================================================================
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip.spice

xboard  supply vin vout vsns refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns ortrip

vsupply supply 0 {vdd}
vref    refsrc 0 0.6
.param load = 0.1m
iload   vout 0 {load}

.control
op
print v(vout) v(xdut.xopen.ramp) > regulation.op
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(xdut.g) v(xdut.xopen.ve) v(xdut.xopen.xerror.vcm)
dc iload 0.1m 25m 0.83m
wrdata regulation.dat v(vout) v(vin) v(xdut.g) v(xdut.xopen.ve) v(xdut.xopen.xerror.vcm)
.endc
.end
