* ortrip psr bench
* ============================================================================
* psr.spice  Supply rejection at 1 and 10 MHz, transient and .ac
* ============================================================================
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip.spice

.param ripple = 0 ripple_hz = 1e6 load = 25m

xboard  supply vin vout vsns refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns ortrip

vsupply supply_dc 0 dc {vdd} ac 1
vref    refsrc 0 0.6
iload   vout 0 {load}

* 20 mV sine, faded in over 2 us so the loop is not kicked
bripple supply supply_dc v = {ripple} * sin(2 * pi * {ripple_hz} * time) * min(time / 2u, 1)

.control
op
print v(vout) v(xdut.xopen.ramp) > psr.op

set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.g) v(xdut.xopen.fb) v(xdut.xopen.xerror.vrefg)

* .ac on the same operating point
ac dec 50 100k 20meg
let gate_ratio = v(xdut.g) / v(vin)
let gate_size  = mag(gate_ratio)
let gate_phase = 180 / pi * ph(gate_ratio)
* at the input gates: the pin VREF sits outside the 20 kOhm gate resistor
let input      = mag(v(xdut.xopen.fb) - v(xdut.xopen.xerror.vrefg)) / mag(v(vin))
let vin_size   = mag(v(vin))
let vout_size  = mag(v(vout))
meas ac ac_vin_1mhz     find vin_size   at=1e6
meas ac ac_vout_1mhz    find vout_size  at=1e6
meas ac ac_vin_10mhz    find vin_size   at=10e6
meas ac ac_vout_10mhz   find vout_size  at=10e6
meas ac ac_g_ratio_1mhz find gate_size  at=1e6
meas ac ac_g_phase_1mhz find gate_phase at=1e6
meas ac ac_input_1mhz   find input      at=1e6
print ac_vin_1mhz ac_vout_1mhz ac_vin_10mhz ac_vout_10mhz > psr.rec
print ac_g_ratio_1mhz ac_g_phase_1mhz ac_input_1mhz >> psr.rec

* 1 MHz: 200 points a period, ten periods after 10 us
* A 70 dB figure is a 6 uV ripple on 1.2 V, so the transients run at a far
* tighter tolerance than the rest
alterparam ripple = 0.02
alterparam ripple_hz = 1e6
reset
option reltol=1e-6 vntol=1e-10 abstol=1e-14
tran 5n 20u 0 5n
linearize v(vin) v(vout)
wrdata psr_1mhz.dat v(vin) v(vout)
let tran_t0_1mhz = 10e-6
print tran_t0_1mhz >> psr.rec

* 10 MHz: 100 points a period, ten periods after 2 us
alterparam ripple_hz = 10e6
reset
option reltol=1e-6 vntol=1e-10 abstol=1e-14
tran 1n 3u 0 1n
linearize v(vin) v(vout)
wrdata psr_10mhz.dat v(vin) v(vout)
let tran_t0_10mhz = 2e-6
print tran_t0_10mhz >> psr.rec
.endc
.end
