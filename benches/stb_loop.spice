* ortrip loop stability bench
* ============================================================================
* stb_loop.spice  Main loop return ratio at four loads
* ============================================================================
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip.spice

xboard  supply vin vout sense refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns ortrip

vsupply supply 0 {vdd}
vref    refsrc 0 0.6
.param load = 0.1m
iload   vout 0 {load}

* Tian's probe at the chip end of the sense trace
v_probe vsns sense dc 0 ac 1
i_probe 0 sense dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(sense) v_probe#branch
foreach load 0.1m 1m 10m 25m
  alterparam load = $load
  reset
  op
  print v(vout) v(xdut.xopen.ramp) >> stb_loop.op
  alter v_probe ac = 1
  alter i_probe ac = 0
  ac dec 20 0.01 100meg
  set voltage_run = $curplot
  let loop_a_re = real(v(sense))
  let loop_a_im = imag(v(sense))
  let loop_b_re = real(-i(v_probe))
  let loop_b_im = imag(-i(v_probe))
  alter v_probe ac = 0
  alter i_probe ac = 1
  ac dec 20 0.01 100meg
  let loop_c_re = real(v(sense))
  let loop_c_im = imag(v(sense))
  let loop_d_re = real(-i(v_probe))
  let loop_d_im = imag(-i(v_probe))
  let loop_a_re = {$voltage_run}.loop_a_re
  let loop_a_im = {$voltage_run}.loop_a_im
  let loop_b_re = {$voltage_run}.loop_b_re
  let loop_b_im = {$voltage_run}.loop_b_im
  wrdata loop_{$load}.dat loop_a_re loop_a_im loop_b_re loop_b_im loop_c_re loop_c_im loop_d_re loop_d_im
end
.endc
.end
