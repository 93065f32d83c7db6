.. ============================================================================
.. design_notes.rst  Design failures met, with cause and fix
.. ============================================================================

Ortrip design notes
===================

Each note gives a failure met while designing the first cut, its cause and
its fix. The figures of sections 1 to 3 come from block benches used while
designing each cell, which are not kept in the project. Those of section 4
come from `signoff run signoff/ortrip.toml` and from the project's bench
decks run by hand in ngspice with the analysis changed (the operating point
of 4.1, the pin impedance of 4.3). All are schematic figures.

1 Bias generator
----------------

1.1 Core current too high
   The beta multiplier ran at 19 uA with a 30 um rppd, because its devices sit
   in moderate to weak inversion. The resistor was lengthened to 43 um once
   the cascodes were in, which gives 5 uA a branch at typical.

1.2 Soft-start ramp too slow
   A 0.3/20 charging device gave 4 nA and took 300 us to reach 0.6 V. It is
   0.5/2.5 now. Longer devices matched better but tracked the core worse over
   corners.

1.3 Keeper released too early at low VIN
   The keeper's gate node K was coupled up with VIN through its sense device
   before the start-up detector woke, so the pass gate was left free. 150 fF
   of cap_cmim on K holds it down until the bias is up.

1.4 Poor supply rejection of the bias currents
   The plain beta multiplier moved its outputs by 1.5 uA/V at low frequency.
   PMOS cascodes with their own bias and an NMOS cascode on the resistor
   branch bring this to about 50 nA/V. At 1 MHz a 50 fF wire estimate on VGP
   to VSS gave 2 uA/V; the estimate is placed to VIN, where the VGP wire will
   run over the VIN well, which gives about 0.6 uA/V. The layout must keep
   that wire over the well.

1.5 Start-up detector stuck on at slow_cold, VIN 3.3 V
   The detector's pull-up (0.3/30) outpulled its pull-down (2/1), so the
   start-up node stayed at 0.72 V, the keeper stayed on and the ramp was held
   at 0 V. The pull-up is 0.3/60 and the pull-down 10/1 now.

1.6 Output sinks short of headroom at fast_hot
   The sink bottom devices reached VDS of 0.43 V, leaving no margin against
   the 0.5 V compliance. Shorter self-cascode bottoms (2.5 um) bring it to
   0.18 to 0.33 V.

2 Error amplifier
-----------------

2.1 VIN ripple on VE from a PMOS mirror
   With the output mirror on the PMOS side the mirror gate followed VIN and
   put VIN ripple on VE at -34 dB. The mirror moved to the NMOS side, and the
   top devices are plain current sources whose VIN injections cancel.

2.2 VIN ripple into the inputs through the tail
   The tail source coupled about 80 fF worth of VIN current into the tail
   node, which reached the gates through gate-to-well capacitance, and the
   unequal source impedances of FB and VREF turned it into a differential
   error (-82 dB). A tail cascode, a smaller pair and a 20 kOhm resistor on
   the VREF gate bring it to -93 dB or better in the block bench.

2.3 Output pole below 3 MHz at the slow corners
   The termination's parasitics held the pole near 2.9 MHz. R_E and the VCM
   divider use 0.5 um wide rppd and R_E is 95 kOhm, with the divider's own
   119 kOhm source resistance making up the termination.

2.4 Offset 3 sigma of 4 mV
   The feedback divider arms are now two series-parallel strings, the NMOS
   mirror is 60/3 and the pair 240/0.6, which brings the 3 sigma offset to
   2.85 mV over 16 samples at typical.

3 Summing and feed-forward amplifiers
-------------------------------------

3.1 Feed-forward amplifier margin near 49 degrees
   With Rff1 and Rff2 at 100 and 40 kOhm, the FN node pole against the pair's
   gate capacitance and a right-half-plane zero ate the margin. The network
   is 50 and 20 kOhm now, the pair 10/0.6 and Rc 6 kOhm.

3.2 Summing amplifier short of bandwidth
   The closed-loop bandwidth was 7.05 MHz at slow_hot with Cc at 0.49 pF,
   because of the capacitance on the first-stage output. The mirror and the
   output NMOS are at L = 0.6 um now, with Cc 0.36 pF and Rc 4.2 kOhm.

3.3 Gate ripple phase off by 5 degrees
   With Cff1 at 0.43 pF the ripple at the pass gate lagged VIN by 5.1 degrees
   at 1 MHz. Cff1 is 0.57 pF, which centres the phase within 3.2 degrees over
   corners.

4 Regulator benches
-------------------

4.1 Operating point stuck in the soft-start
   Newton does not converge from a zero start at the typical and cold
   corners, and ngspice then falls back to a 10 us pseudo-transient, which
   stops inside the 50 us soft-start and returns VOUT near 0.15 V as the
   operating point. The benches start Newton from fitted hints
   (benches/ophint.spice, made by make ophint), fall back to a 300 us
   pseudo-transient, and every operating point a bench uses is checked to be
   the regulated state before any figure is printed.

4.2 Wrong return ratio away from the hint's load
   With hints fitted at 0.1 mA only, the operating points at 1 to 25 mA fell
   back to the pseudo-transient and came out off their DC state, and the main
   loop's return ratio read 1.15 at 25 mA. The hints now follow the load, the
   load is changed with alterparam and reset so the hints are evaluated
   again, and the operating point is checked at every load.

4.3 Negative input resistance at VSNS
   The error amplifier's R_E returns to VCM, a tap of a divider from VSNS, so
   VE (about 34 times VSNS) drives current back out of the VSNS pin. The pin
   looks like -16 kOhm at low frequency. Fed from the sense trace this is
   harmless, but the main loop's return ratio at 0.1 mA then has a
   right-half-plane pole at 2 Hz and starts at -180 degrees. The loop is
   still stable (one counter-clockwise encirclement). The margin measurement
   takes the phase at its single unity crossing, so such a loop is judged
   like any other and a loop with positive feedback reads a negative margin.

4.4 Inrush at fast_hot
   At fast_hot (VIN 3.3 V) the start draws 478 mA peak from VIN at the end
   of the 10 us ramp, with VSG up to 2.62 V. The keeper lets go when the bias
   is up, at about 3.7 us, while VSNS, FB, the ramp and VFF are all near 0 V,
   so the summing amplifier drives the gate low and the pass device charges
   the capacitor at full current before the ramp takes control. VOUT does not
   overshoot and settles in 38.7 us, so the startup row holds, but the plan's
   0.1 A soft-start does not. No fix yet: the keeper should be released by
   the ramp rather than by the bias, or the summing amplifier's input held
   until the ramp starts. It stands in signoff/pending.

4.5 Supply rejection bench slow at the cold corner
   The psr deck set its tight tolerance (reltol 1e-6) for the whole deck, so
   every operating point and its fallback ran at it, and one slow_cold run
   took more than 3 minutes. The tolerance is now set just before each of the
   two ripple transients, and the .ac and operating point run at the
   configuration's 1e-4. At typical the figures did not move (77.40 dB
   transient, 0.04 dB against .ac) and the run takes 50 s.

4.6 Start hints lost at crossed corners and after extraction
   The fitted hints of 4.1 and 4.2 named 27 nets inside the core, which the
   flat extracted netlist renames, and ngspice drops a hint on a missing net
   with a warning only. At crossed corners (sf, ff at -40 C and 3.3 V, tt at
   -40 C) the first hint set missed, and the failed attempt's error lines
   voided stb_amps and stb_loop although the circuit regulated. The hints are
   gone. benches/run.tcl settles each deck's own circuit by a 600 us
   pseudo-transient at 0.1 mA (400 us in steps of at most 200 ns, the supplies ramped over 10 us), steps an
   extra sink at VOUT up to each heavier load in a transient with 200 us
   holds, and writes every node voltage it reaches as a .nodeset of the deck,
   picked by the parameter load. Newton then converges on its first attempt,
   and any fallback or stepping message fails the run. The start of a heavy
   ideal sink is not used, because the first cut never came up into 25 mA of
   ideal load. Nodes of the kit's own subcircuits (a resistor's thermal node,
   a capacitor's inner plate) are left free, since holding them made the
   matrix singular. At typical the scheme gave the same margins as the hints
   to the last digit (stb_amps, 61.14 and 68.36 degrees).
