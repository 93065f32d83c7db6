* ortrip load step bench
* ============================================================================
* load_step.spice  0.1 to 25 mA and back, 10 ns edges
* ============================================================================
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip.spice

xboard  supply vin vout vsns refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns ortrip

.param load = 0.1m step = 24.9m

vsupply supply 0 {vdd}
vref    refsrc 0 0.6
iload   vout 0 {load}

* The settling run that finds the operating point sets step to 0, since
* its transient runs through the same time axis.
istep   vout 0 pwl(0 0 5u 0 5.01u {step} 55u {step} 55.01u 0)

.control
op
print v(vout) v(xdut.xopen.ramp) > load_step.op
save v(vout)
tran 10n 105u
meas tran up_before   avg v(vout) from=4u  to=5u
meas tran up_min      min v(vout) from=5u  to=55u
meas tran up_max      max v(vout) from=5u  to=55u
meas tran down_before avg v(vout) from=54u to=55u
meas tran down_min    min v(vout) from=55u to=105u
meas tran down_max    max v(vout) from=55u to=105u
print up_before up_min up_max down_before down_min down_max > load_step.rec
set wr_singlescale
set wr_vecnames
wrdata load_step.dat v(vout)
.endc
.end
