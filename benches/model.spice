* ortrip model bench
* ============================================================================
* model.spice  Block responses for the model fit, and PSR at 1 MHz
* ============================================================================
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip.spice

.param ripple = 0 load = 25m

xboard  supply vin vout sense refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns g f closed_level

* the macro with its gate and feed-forward output brought to the top
.subckt closed_level VIN VSS VREF VOUT VSNS G F
xopen   VIN VSS VREF VOUT VSNS G G F F VIN ortrip_open
.ends closed_level

vsupply supply_dc 0 dc {vdd} ac 0
vref    refsrc 0 0.6
iload   vout 0 dc {load} ac 0

* 20 mV sine as in the psr bench
bripple supply supply_dc v = {ripple} * sin(2 * pi * 1e6 * time) * min(time / 2u, 1)

* Fixtures, all negligible until the control block sets them. A node is held
* still by 1 F to an AC source, which leaves its operating point alone.
l_sense    sense sense_end 1n
c_sense    vsns  sense_ac 1e-18
v_sense    sense_ac 0 dc 0 ac 0
c_gate     g     gate_ac  1e-18
v_gate     gate_ac  0 dc 0 ac 0
c_forward  f     forward_ac 1e-18
v_forward  forward_ac 0 dc 0 ac 0

* Tian's probe at the chip end of the sense trace
v_probe    vsns sense_end dc 0 ac 0
i_probe    0 sense_end dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
print v(vout) v(xdut.xopen.ramp) > model.op
print v(vref) > model.rec

* pass device with its gate held still, then driven
alter c_gate = 1
alter vsupply ac = 1
ac dec 20 10k 30meg
wrdata pass_supply.dat v(vout) v(vin)
alter vsupply ac = 0
alter v_gate ac = 1
ac dec 20 10k 30meg
wrdata pass_gate.dat v(vout) v(vin) v(g)
alter v_gate ac = 0
alter iload ac = 1
ac dec 20 10k 30meg
wrdata pass_load.dat v(vout) v(vin)
alter iload ac = 0
alter c_gate = 1e-18

* feed-forward and summing amplifiers with the sense held still
alter l_sense = 1e9
alter c_sense = 1
alter vsupply ac = 1
ac dec 20 10k 30meg
wrdata forward.dat v(f) v(g) v(vin)
alter c_forward = 1
ac dec 20 10k 30meg
wrdata supply_feed.dat v(g) v(vin)
alter vsupply ac = 0
alter v_forward ac = 1
ac dec 20 10k 30meg
wrdata summing.dat v(g) v(f) v(vin)
alter v_forward ac = 0
alter c_forward = 1e-18
alter c_sense = 1e-18
alter l_sense = 1n

* main loop
alter v_probe ac = 1
ac dec 20 10k 30meg
let loop_a = v(sense_end)
let loop_b = -i(v_probe)
wrdata loop_voltage.dat loop_a loop_b
alter v_probe ac = 0
alter i_probe ac = 1
ac dec 20 10k 30meg
let loop_c = v(sense_end)
let loop_d = -i(v_probe)
wrdata loop_current.dat loop_c loop_d
alter i_probe ac = 0

* closed regulator, kept for the datasheet beside the model
alter vsupply ac = 1
ac dec 20 10k 30meg
wrdata closed.dat v(vout) v(vin)
alter vsupply ac = 0

* DC regulation against VIN and load
dc vsupply 1.75 3.35 0.05
wrdata line.dat v(vout)
dc iload 25m 0.1m -0.1m
wrdata load.dat v(vout)

* transistor PSR at 1 MHz, as the psr bench takes it
alterparam ripple = 0.02
reset
option reltol=1e-6 vntol=1e-10 abstol=1e-14
tran 5n 20u 0 5n
linearize v(vin) v(vout)
wrdata psr_1mhz.dat v(vin) v(vout)

* temperature, last, since the sweep leaves the circuit at its end
alterparam ripple = 0
reset
let temp_low = $TEMP - 5
let temp_high = $TEMP + 5
dc temp $&temp_low $&temp_high 5
wrdata temperature.dat v(vout)
.endc
.end
