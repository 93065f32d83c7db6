* ortrip start-up bench
* ============================================================================
* startup.spice  Starts, dip recovery and shorted output, bias included
* ============================================================================
* Every run feeds VIN at a fixed 1.8 or 3.3 V, whatever the corner's vdd (only
* the default below), so each corner is started at both ends of the range.
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip_core.spice
.include $ROOT/spice/ortrip.spice

xboard  supply vin vout vsns refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns ortrip

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* VIN rises to vhigh in rise, and dips to 1.0 V for 40 us from dip (1 us
* edges); a dip at 1 s never comes.
.param vhigh = {vdd}
.param rise  = 10u
.param dip   = 1
.param load  = 0.1m
.param shunt = 1g

vsupply supply 0 pwl(0 0 {rise} {vhigh} {dip} {vhigh} {dip + 1u} 1.0
+                    {dip + 41u} 1.0 {dip + 42u} {vhigh})
vref    refsrc 0 0.6

* sink that gives way below 0.2 V, as an on-chip load does
bload   vout 0 i = {load} * min(max(v(vout) / 0.2, 0), 1)

* 0.1 Ohm at the VOUT pin in the shorted runs only
rshort  vout 0 {shunt}

* 0.1 Ohm landing on the VOUT pin at short_at, with a 10 ns edge, while the
* regulator carries its load; a landing at 1 s never comes
.param short_at = 1
vshort  short_on 0 pwl(0 0 {short_at} 0 {short_at + 10n} 1)
bshort  vout 0 i = v(vout) / 0.1 * v(short_on)

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(xdut.g) i(vsupply)

* 10 us ramps at both ends of VIN, 0.1 mA
alterparam vhigh = 1.8
reset
tran 50n 250u
let input_ma = -1e3 * i(vsupply)
let vsg = v(vin) - v(xdut.g)
let vsd = v(vin) - v(vout)
wrdata start_low.dat v(vout) input_ma vsg vsd
destroy all

alterparam vhigh = 3.3
reset
tran 50n 250u
let input_ma = -1e3 * i(vsupply)
let vsg = v(vin) - v(xdut.g)
let vsd = v(vin) - v(vout)
wrdata start_high.dat v(vout) input_ma vsg vsd
destroy all

* 1 us ramp to 3.3 V
alterparam vhigh = 3.3
alterparam rise = 1u
reset
tran 50n 200u
let input_ma = -1e3 * i(vsupply)
let vsg = v(vin) - v(xdut.g)
let vsd = v(vin) - v(vout)
wrdata fast_ramp.dat v(vout) input_ma vsg vsd
destroy all

* start at 25 mA, then a dip to 1.0 V at 250 us
alterparam vhigh = 1.8
alterparam rise = 10u
alterparam load = 25m
alterparam dip = 250u
reset
tran 50n 360u
let input_ma = -1e3 * i(vsupply)
let vsg = v(vin) - v(xdut.g)
let vsd = v(vin) - v(vout)
wrdata load_dip.dat v(vout) input_ma vsg vsd v(vin)
destroy all

* start at 25 mA at 3.3 V
alterparam vhigh = 3.3
alterparam dip = 1
reset
tran 50n 250u
let input_ma = -1e3 * i(vsupply)
let vsg = v(vin) - v(xdut.g)
let vsd = v(vin) - v(vout)
wrdata load_high.dat v(vout) input_ma vsg vsd
destroy all

* a short landing on the regulated 25 mA output at both ends of VIN
alterparam vhigh = 1.8
alterparam load = 25m
alterparam dip = 1
alterparam short_at = 220u
reset
tran 20n 250u
let input_ma = -1e3 * i(vsupply)
wrdata short_on_low.dat input_ma
destroy all

alterparam vhigh = 3.3
reset
tran 20n 250u
let input_ma = -1e3 * i(vsupply)
wrdata short_on_high.dat input_ma
destroy all

* shorted VOUT at both ends of VIN
alterparam short_at = 1
alterparam load = 0.1m
alterparam dip = 1
alterparam shunt = 0.1
alterparam vhigh = 1.8
reset
tran 20n 60u
let input_ma = -1e3 * i(vsupply)
wrdata short_low.dat input_ma
destroy all

alterparam vhigh = 3.3
reset
tran 20n 60u
let input_ma = -1e3 * i(vsupply)
wrdata short_high.dat input_ma
destroy all
.endc
.end
