* ortrip function bench
* ============================================================================
* function.spice  VOUT at 25 mA after power-up, both ends of VIN
* ============================================================================
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip.spice

xboard  supply vin vout vsns refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns ortrip

* VIN is started at both ends of its range below; the corner's vdd is only
* the default
.param supply_level = {vdd}
vsupply supply 0 pwl(0 0 10u {supply_level})
vref    refsrc 0 0.6

* 0.1 mA through the start, then 25 mA from 200 us with a 1 us edge, a sink
* that gives way below 0.2 V as an on-chip load does. The start into 25 mA
* is judged by the start-up bench.
bload   vout 0 i = (0.1m + 24.9m * min(max((time - 200u) / 1u, 0), 1)) * min(max(v(vout) / 0.2, 0), 1)

.control
save v(vout)
foreach level 1.8 3.3
  alterparam supply_level = $level
  reset
  tran 50n 260u
  meas tran vout_mean avg v(vout) from=240u to=260u
  let vin_level = $level
  print vin_level vout_mean >> function.rec
end
.endc
.end
