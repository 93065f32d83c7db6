* ortrip psr ac bench
* ============================================================================
* psr_ac.spice  .ac PSR with the feed-forward input live and held
* ============================================================================
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip.spice

.param load = 25m

xboard  supply vin vout vsns refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns vinff held_level

* the open level under the path it has in the macro
.subckt held_level VIN VSS VREF VOUT VSNS VINFF
xopen   VIN VSS VREF VOUT VSNS G G F F VINFF ortrip_open
.ends held_level

vsupply supply 0 dc {vdd} ac 1
vref    refsrc 0 0.6
iload   vout 0 {load}

* The feed-forward input follows VIN through this fixture. At DC it is VIN
* exactly, with no drop from the Rff1 current. For the held run the values
* are raised so that above 100 kHz VINFF carries no ripple at all.
l_feed  vin vinff 1f
c_feed  vinff 0 1e-30

.control
op
print v(vout) v(xdut.xopen.ramp) > psr_ac.op

save v(vin) v(vout) v(xdut.g) v(vinff)

* feed-forward input live
ac dec 50 100k 20meg
let gate_ratio = v(xdut.g) / v(vin)
let gate_size  = mag(gate_ratio)
let gate_phase = 180 / pi * ph(gate_ratio)
let vin_size   = mag(v(vin))
let vout_size  = mag(v(vout))
let feed_size  = mag(v(vinff)) / mag(v(vin))
meas ac live_vin_1mhz         find vin_size   at=1e6
meas ac live_vout_1mhz        find vout_size  at=1e6
meas ac live_vin_10mhz        find vin_size   at=10e6
meas ac live_vout_10mhz       find vout_size  at=10e6
meas ac live_gate_ratio_1mhz  find gate_size  at=1e6
meas ac live_gate_phase_1mhz  find gate_phase at=1e6
meas ac live_gate_ratio_10mhz find gate_size  at=10e6
meas ac live_gate_phase_10mhz find gate_phase at=10e6
meas ac live_feed_1mhz        find feed_size  at=1e6
print live_vin_1mhz live_vout_1mhz live_vin_10mhz live_vout_10mhz > psr_ac.rec
print live_gate_ratio_1mhz live_gate_phase_1mhz >> psr_ac.rec
print live_gate_ratio_10mhz live_gate_phase_10mhz live_feed_1mhz >> psr_ac.rec

* feed-forward input held
alter l_feed = 1k
alter c_feed = 1
ac dec 50 100k 20meg
let gate_ratio = v(xdut.g) / v(vin)
let gate_size  = mag(gate_ratio)
let gate_phase = 180 / pi * ph(gate_ratio)
let vin_size   = mag(v(vin))
let vout_size  = mag(v(vout))
let feed_size  = mag(v(vinff)) / mag(v(vin))
meas ac held_vin_1mhz         find vin_size   at=1e6
meas ac held_vout_1mhz        find vout_size  at=1e6
meas ac held_vin_10mhz        find vin_size   at=10e6
meas ac held_vout_10mhz       find vout_size  at=10e6
meas ac held_gate_ratio_1mhz  find gate_size  at=1e6
meas ac held_gate_phase_1mhz  find gate_phase at=1e6
meas ac held_gate_ratio_10mhz find gate_size  at=10e6
meas ac held_gate_phase_10mhz find gate_phase at=10e6
meas ac held_feed_1mhz        find feed_size  at=1e6
print held_vin_1mhz held_vout_1mhz held_vin_10mhz held_vout_10mhz >> psr_ac.rec
print held_gate_ratio_1mhz held_gate_phase_1mhz >> psr_ac.rec
print held_gate_ratio_10mhz held_gate_phase_10mhz held_feed_1mhz >> psr_ac.rec
.endc
.end
