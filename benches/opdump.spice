* ortrip operating point dump
* ============================================================================
* opdump.spice  Node voltages at 0.1 and 25 mA for the start hints
* ============================================================================
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip_core.spice
.include $ROOT/spice/ortrip.spice

xboard  supply vin vout vsns refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns ortrip

vsupply supply 0 {vdd}
vref    refsrc 0 0.6
iload   vout 0 0.1m

* No hints here, so the light-load point comes from a 300 us pseudo-transient
* from zero, which covers the soft-start. The heavy load is reached from it by
* continuation, because a start into 25 mA of ideal sink never comes up.
.control
optran 1 1 1 100n 300u 0
op
print v(vout)
print all > opdump.txt
dc iload 0.1m 25m 0.1m
set filetype = ascii
write sweep.raw
.endc
.end
