* ortrip function bench
* ============================================================================
* function.spice  VOUT at 25 mA after power-up
* ============================================================================
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip_core.spice
.include $ROOT/spice/ortrip.spice

xboard  supply vin vout vsns refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns ortrip

vsupply supply 0 pwl(0 0 10u {vdd})
vref    refsrc 0 0.6

* 25 mA sink that gives way below 0.2 V, as an on-chip load does
bload   vout 0 i = 25m * min(max(v(vout) / 0.2, 0), 1)

.control
save v(vout)
tran 50n 250u
meas tran vout_mean avg v(vout) from=230u to=250u
print vout_mean > function.rec
.endc
.end
