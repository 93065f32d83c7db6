* ideal loop with a known return ratio
* ============================================================================
* tian_loop.spice  Two-pole loop broken by Tian's probe
* ============================================================================
* Inverting gain of 1000 with poles at 1 kHz and 1 MHz, loaded by 100 kOhm
* at the break, so T = 990.1 / ((1 + s/1 kHz)(1 + s/1.0101 MHz)).

* forward path
e_gain   n1 0 0 y 1000
r_pole1  n1 n2 1k
c_pole1  n2 0 159.155n
e_buffer n3 0 n2 0 1
r_pole2  n3 x 1k
c_pole2  x 0 159.155p
r_load   y 0 100k

* probe from x to y
v_probe  y x dc 0 ac 1
i_probe  0 x dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 10 1e8
let loop_a_re = real(v(x))
let loop_a_im = imag(v(x))
let loop_b_re = real(-i(v_probe))
let loop_b_im = imag(-i(v_probe))
alter v_probe ac = 0
alter i_probe ac = 1
ac dec 40 10 1e8
let loop_c_re = real(v(x))
let loop_c_im = imag(v(x))
let loop_d_re = real(-i(v_probe))
let loop_d_im = imag(-i(v_probe))
let loop_a_re = ac1.loop_a_re
let loop_a_im = ac1.loop_a_im
let loop_b_re = ac1.loop_b_re
let loop_b_im = ac1.loop_b_im
wrdata loop.dat loop_a_re loop_a_im loop_b_re loop_b_im loop_c_re loop_c_im loop_d_re loop_d_im
.endc
.end
