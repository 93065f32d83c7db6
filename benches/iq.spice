* ortrip quiescent current bench
* ============================================================================
* iq.spice  Supply current at no load after power-up
* ============================================================================
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip.spice

xboard  supply vin vout vsns refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns ortrip

vsupply supply 0 pwl(0 0 10u {vdd})
vref    refsrc 0 0.6

.control
save v(vout) i(vsupply)
tran 50n 300u
meas tran supply_current avg i(vsupply) from=280u to=300u
meas tran vout_idle      avg v(vout)    from=280u to=300u
print supply_current vout_idle > iq.rec
.endc
.end
