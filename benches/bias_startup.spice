* ortrip bias start-up bench
* ============================================================================
* bias_startup.spice  Bias current after a 10 us VIN ramp
* ============================================================================
* The regulator's blocks are joined as in ortrip_open, with ammeters in the
* three bias lines so each amplifier loads its own line.
.include $ROOT/benches/board.spice
.include $ROOT/spice/ortrip_core.spice

xboard  supply vin vout vsns refsrc vref 0 ortrip_board

xbias   vin 0 ea_line sa_line ff_line ramp g vref fb lim ilim near  ortrip_bias
xerror  vin 0 vref ramp vsns ve ib_ea fb                       ortrip_error_amp
xcore   vin 0 ve vsns vin g g f f ib_sa ib_ff lim              ortrip_core
xpass   vin g vout 0 ilim lim near                             ortrip_pass

v_ea    ib_ea ea_line 0
v_sa    ib_sa sa_line 0
v_ff    ib_ff ff_line 0

vsupply supply 0 pwl(0 0 10u {vdd})
vref    refsrc 0 0.6

.control
set wr_singlescale
set wr_vecnames
save v_ea#branch v_sa#branch v_ff#branch
tran 10n 40u
let ib_sa = i(v_sa)
linearize ib_sa
wrdata bias_startup.dat ib_sa
.endc
.end
