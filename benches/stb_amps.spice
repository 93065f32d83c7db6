* ortrip amplifier stability bench
* ============================================================================
* stb_amps.spice  Summing and feed-forward loops at 0.1 and 25 mA
* ============================================================================
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip.spice

xboard  supply vin vout sense refsrc vref 0 ortrip_board
xdut    vin 0 vref vout vsns g gfb f ffb open_level

* the open level under the path it has in the macro
.subckt open_level VIN VSS VREF VOUT VSNS G GFB F FFB
xopen   VIN VSS VREF VOUT VSNS G GFB F FFB VIN ortrip_open
.ends open_level

vsupply supply 0 {vdd}
vref    refsrc 0 0.6
.param load = 0.1m
iload   vout 0 {load}

* The main loop stays closed at DC and open above a few mHz, so each return
* ratio below holds the main loop at neither its closed nor its open gain.
* The settling run that finds the operating point makes the fixture small.
.param fixture_l = 1k fixture_c = 1
l_fixture sense vsns {fixture_l}
c_fixture vsns 0 {fixture_c}

* Tian's probes: summing loop from G to GFB, feed-forward loop from F to FFB
v_sum   gfb g dc 0 ac 0
i_sum   0 g dc 0 ac 0
v_ff    ffb f dc 0 ac 0
i_ff    0 f dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(g) v(f) v_sum#branch v_ff#branch
foreach load 0.1m 25m
  alterparam load = $load
  reset
  op
  print v(vout) v(xdut.xopen.ramp) >> stb_amps.op

  alter v_sum ac = 1
  ac dec 20 10 1g
  set voltage_run = $curplot
  let loop_a_re = real(v(g))
  let loop_a_im = imag(v(g))
  let loop_b_re = real(-i(v_sum))
  let loop_b_im = imag(-i(v_sum))
  alter v_sum ac = 0
  alter i_sum ac = 1
  ac dec 20 10 1g
  let loop_c_re = real(v(g))
  let loop_c_im = imag(v(g))
  let loop_d_re = real(-i(v_sum))
  let loop_d_im = imag(-i(v_sum))
  let loop_a_re = {$voltage_run}.loop_a_re
  let loop_a_im = {$voltage_run}.loop_a_im
  let loop_b_re = {$voltage_run}.loop_b_re
  let loop_b_im = {$voltage_run}.loop_b_im
  wrdata sum_{$load}.dat loop_a_re loop_a_im loop_b_re loop_b_im loop_c_re loop_c_im loop_d_re loop_d_im
  alter i_sum ac = 0

  alter v_ff ac = 1
  ac dec 20 10 1g
  set voltage_run = $curplot
  let loop_a_re = real(v(f))
  let loop_a_im = imag(v(f))
  let loop_b_re = real(-i(v_ff))
  let loop_b_im = imag(-i(v_ff))
  alter v_ff ac = 0
  alter i_ff ac = 1
  ac dec 20 10 1g
  let loop_c_re = real(v(f))
  let loop_c_im = imag(v(f))
  let loop_d_re = real(-i(v_ff))
  let loop_d_im = imag(-i(v_ff))
  let loop_a_re = {$voltage_run}.loop_a_re
  let loop_a_im = {$voltage_run}.loop_a_im
  let loop_b_re = {$voltage_run}.loop_b_re
  let loop_b_im = {$voltage_run}.loop_b_im
  wrdata ff_{$load}.dat loop_a_re loop_a_im loop_b_re loop_b_im loop_c_re loop_c_im loop_d_re loop_d_im
  alter i_ff ac = 0
end
.endc
.end
