* ortrip coupling sensitivity bench
* ============================================================================
* psr_coupling.spice  PSR at 1 MHz against VIN coupling onto high-Z nets
* ============================================================================
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip.spice

.param ripple = 0 ripple_hz = 1e6 load = 25m

xboard  supply vin vout vsns refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns ortrip

vsupply supply_dc 0 dc {vdd} ac 1
vref    refsrc 0 0.6
iload   vout 0 {load}

bripple supply supply_dc v = {ripple} * sin(2 * pi * {ripple_hz} * time) * min(time / 2u, 1)

* coupling from VIN onto the feedback input, the reference gate and the
* error amplifier output, each off (1e-21 F) until a run sets it
c_fb    vin xdut.xopen.fb             1e-21
c_vrefg vin xdut.xopen.xerror.vrefg   1e-21
c_ve    vin xdut.xopen.ve             1e-21

.control
op
print v(vout) v(xdut.xopen.ramp) > psr_coupling.op

set wr_singlescale
set wr_vecnames
save v(vin) v(vout)

ac lin 1 1e6 1e6
let none_1mhz = mag(v(vin)) / mag(v(vout))
print none_1mhz > psr_coupling.rec

foreach net fb vrefg ve
  foreach size 1 3 10
    alter c_{$net} = {$size}f
    ac lin 1 1e6 1e6
    let {$net}_{$size}ff_1mhz = mag(v(vin)) / mag(v(vout))
    print {$net}_{$size}ff_1mhz >> psr_coupling.rec
  end
  alter c_{$net} = 1e-21
end

* transient at 10 fF on FB against its .ac figure; reset drops an alter, so
* the capacitor is set after it
alterparam ripple = 0.02
reset
alter c_fb = 10f
option reltol=1e-6 vntol=1e-10 abstol=1e-14
tran 5n 20u 0 5n
linearize v(vin) v(vout)
wrdata psr_coupling_tran.dat v(vin) v(vout)
let tran_t0 = 10e-6
print tran_t0 >> psr_coupling.rec
.endc
.end
