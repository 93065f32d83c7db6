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
   gone. benches/run.tcl settles each deck's own circuit in a transient
   from rest: the deck's supply source rises to 3.3 V in 10 us, falls to the
   corner's VDD at 200 us, and the run lasts 400 us at VIN 1.8 V and 400 us
   more for each volt above it, so that the soft-start ramp reaches VIN
   (steps of at most 200 ns). The same transient then steps an extra sink
   at VOUT up to each heavier load with 200 us holds, and every node
   voltage it reaches becomes a .nodeset of the deck, picked by the
   parameter load. Newton then converges on its first attempt, and any
   fallback or stepping message fails the run. The start of a heavy ideal
   sink is not used, because the first cut never came up into 25 mA of
   ideal load. Nodes of the kit's own subcircuits (a resistor's thermal
   node, a capacitor's inner plate) are left free, since holding them made
   the matrix singular. At typical the scheme gave the same margins as the
   hints to the last digit (stb_amps, 61.14 and 68.36 degrees).

4.7 Settling runs that stopped
   The settling run was first ngspice's pseudo-transient (optran) at the
   deck's own supply. On the circuit of notes 8.11 and 8.12 it stopped with
   a timestep too small at the VIN trace in 5 of the 149 runs of a CI run
   of commit 991bd0b (regulation at typical, VIN 1.8 V, three samples,
   load_step and stb_loop at typical), and with a 1 us step in 4 of the 16
   regulation samples at slow_cold, VIN 3.3 V. The same load_step run
   passed with steps of 100 ns or with the supplies ramped over 2 or 50 us,
   so the failures were numerical. A real start at VIN 1.8 V with 200 ns
   steps stopped at about 60 us, where the gate collapses (note 8.13); the
   start-up bench follows that event with 50 ns steps. The settling run now
   starts at 3.3 V, where the start has no collapse, and lowers VIN to the
   corner's supply afterwards. With it the regulation row at typical, VIN
   1.8 V (16 samples), and regulation, load_step, stb_loop and stb_amps at
   the four corners settled (design-time runs, extracted core), in 24 to
   39 s a settling
   run.

4.8 Supply rejection lost to the VIN monitor
   With the current limit and its VIN monitor in the bias, PSR at 1 MHz fell
   from 84 to 63 dB at typical, with the gate ripple 1.10 times VIN at -9.3
   degrees. Feeding the monitor's comparator from a separate ideal 0.6 V
   source brought back 86 dB, so the path ran through its pair: the tail
   rides on VIN while the decided comparator leaves its VREF device in
   triode, and that device's channel capacitance carries the ripple onto
   VREF behind its 10 kOhm source, where the loop doubles it. A 500 kOhm and
   5.6 pF filter on the comparator's reference gave 73.7 dB, and the pair at
   minimum size (0.3/0.5 in place of 1/4) gave 75.4 dB, with or without the
   filter. The minimum pair is kept; the comparator only tells a collapsed
   supply. Design-time runs of the psr deck at typical, no mismatch, with
   the extracted core.

5 Error amplifier headroom
--------------------------

5.1 Folded branch starved at slow_cold
   The folded branch's top sources carried 1.7 uA at slow_cold, and the
   pair's cascodes, the tail, the top sources and the bias sinks kept only
   26 to 53 mV of saturation margin. The mirror unit is 20/2 now, the folded
   branch carries three units (5.2 uA at slow_cold, 11.4 uA at fast_hot),
   and the cascodes and the NMOS mirror were resized. Margins (VDS - VDSAT,
   25 mA, design-time operating points, first cut to present) are given
   below.

   ==================  ===============  ===============
   Device              slow_cold (V)    fast_hot (V)
   ==================  ===============  ===============
   MT tail             0.053 to 0.138   0.127 to 0.281
   MT2 tail cascode    0.123 to 0.118   1.61 to 1.60
   M4, M5 fold sinks   0.039 to 0.075   0.086 to 0.136
   M6 mirror cascode   0.503 to 0.454   0.158 to 0.075
   M7 output cascode   0.195 to 0.212   0.026 to 0.056
   M8, M9 top sources  0.045 to 0.139   0.106 to 0.282
   ==================  ===============  ===============

   The NMOS stack misses the 100 mV aim by 22 to 44 mV. At fast_hot VE sits
   at 0.50 V, set by the summing amplifier, and the weak-inversion VDSAT of
   about 0.14 V a device at 125 C leaves M5 and M7 about 0.51 V for two
   margins of 100 mV each. The fold-node bias rises by 1.71 times from
   slow_cold to fast_hot, and neither a triode, an rppd nor a length-offset
   level shift tracked better. The miss stands in signoff/pending.

5.2 Offset and ripple at VE traded against the mirror
   The regulation spread (16 samples, typical) rose from 0.207 to 0.256 %
   sigma, an error amplifier offset of about 3.9 mV 3 sigma inferred from
   it. An NMOS mirror of 200/2 cut the spread to 0.239 % but let VIN ripple
   through its pole to VE and cost 9 dB of PSR at 1 MHz, so 160/1.6 was
   kept.

5.3 Feed-forward output sink in triode at fast_hot
   M9 (10/1) was in triode at fast_hot and VIN 3.3 V (VDS 0.353 V against
   VDSAT 0.407 V). At 50/1 it keeps 0.118 V of margin at 0.1 and 25 mA.

6 Above the board resonance
---------------------------

6.1 Three attempts at 40 dB at 10 MHz
   The cancellation over-injects above the board resonance. Each attempt
   below gives PSR at 1 and 10 MHz in dB from the psr_ac bench on the
   schematic, no mismatch, at typical, slow_cold, slow_hot and fast_hot.

   ====================================  ===========  ===========  ===========  ===========
   Variant                               typical      slow_cold    slow_hot     fast_hot
   ====================================  ===========  ===========  ===========  ===========
   first cut                             77.3 / 32.1  73.3 / 32.3  74.4 / 35.0  76.6 / 32.5
   A1: Rz = Rff1, Cff1 0.64 pF (kept)    87.0 / 35.2  86.6 / 34.8  80.8 / 37.9  81.1 / 36.3
   A2: A1 and summing Cc 0.27 pF         78.5 / 34.2  83.4 / 33.6  75.1 / 36.9  77.3 / 35.6
   A3: Rz = Rff1/2, 1.0 pF, 1.35 pF      74.7 / 35.5  69.0 / 35.4  73.8 / 38.4  81.4 / 36.0
   feed-forward input held still (A1)    49.9 / 41.7  49.0 / 40.1  50.1 / 43.0  50.9 / 42.9
   ====================================  ===========  ===========  ===========  ===========

   A1 halves the lead's high-frequency boost (3 to 2), which recentres the
   1 MHz phase and lowers the 10 MHz gate ripple. A faster summing
   amplifier (A2) made the 10 MHz gate ripple larger without aligning it,
   and rolling off the feed-forward amplifier (A3) turned it into
   anti-phase. With the input held still slow_cold reaches only 40.1 dB,
   and the working path adds to that only where its 10 MHz ripple leads
   VIN, while both amplifiers lag 85 to 140 degrees there. That would take
   a summing amplifier of about 30 MHz closed-loop bandwidth into the 12 pF
   gate, several mA against the 500 uA quiescent limit. The stretch row
   stays missed and printed.

7 Drawn core
------------

7.1 Gate contacts too close to the guard ring
   The kit's generator with a top gate contact only put the ring within the
   pSD rules of the hv gates. Every device has gate contacts top and bottom.

7.2 Metal2 minimum area on bare gate pads
   Unused gate pads fell under M2.d. Every pad is extended.

7.3 No resistors seen by LVS
   Magic's GDS carries no EXTBlock. layout/extblock.py adds it over each
   resistor body and its contact heads, grown by 0.18 um.

7.4 Metal spacing in the feed-forward pair
   Three straps did not fit on its 2.5 um fingers. They are restacked in the
   upper part of the fingers. While that layout was broken, the LVS
   extraction ran for over 10 minutes before it was stopped.

7.5 VSS shorted to VINFF
   An Rz stub landed on a dummy stub in the same channel. Rz was moved, and
   the script now stops on any such collision.

7.6 Feed-forward margin 42.8 degrees after extraction
   The first floorplan carried 1248 fF of wiring, dense tracks, shields at
   minimum spacing and every run out to trunks on the left edge, and the
   feed-forward amplifier's margin fell to 42.8 degrees at typical (stb_amps
   on the extracted core). Each amplifier now has its own column and
   trunks, a 1 um pitch and shields one slot away: 915 fF and 55.2 degrees
   with the first-cut sizes, and 57.4 degrees with the present ones.
   Capacitance from VIN onto VE, SN and FN is 0.002, 0.157 and 0.011 fF.

7.7 VE picked up 0.26 fF from VIN
   The VE connection crossed the VIN track. The summing pair goes first in
   the PMOS row now, and the coupling is 0.002 fF.

7.8 Planted bias fault shorted in extraction
   The planted fault that draws MB at 4 um kept its four fingers, 1 um
   each, and their drain and source straps overlapped, so the extraction
   shorted VIN to IB_SA and the fault run gave no iq at all (CI run of
   commit 8913a81). The patch now draws MB in one 4 um finger, and iq
   catches it at 1351 uA (CI run of commit 18a485b).

8 Start-up and current limit
----------------------------

8.1 Reference follower out of range at 3.3 V
   A follower with a PMOS output stage could not reach VIN - VSG at 3.3 V,
   so the limit reference read 1.13 V in place of 0.6 V. An NMOS follower
   with a PMOS mirror replaced it.

8.2 Sense ratio spread
   A 1:100 sense mirror with a 0.5 um wide device read 48 to 83 over
   corners. Two 10:1 mirrors of equal fingers trip at 96 to 107 mA with an
   ideal 2 uA reference.

8.3 Dip recovery at 159 mA
   The bias stays up at VIN 1.0 V, so a reset on bias loss never fired. A
   VIN monitor (1.42 V falling, 1.48 V rising) against VREF turns the keeper
   on and presets the ramp to FB. It reads a headroom-starved comparator as
   VIN low, for slow_cold. The follower's copy of VREF collapses at 1.0 V,
   so it cannot serve as the monitor's reference.

8.4 Surges through the limit's dead zone
   LIM idles at 0 V and must climb to MLIM's threshold before it acts, so a
   short drew 213 mA. NEAR (then 0.9 I_LIM) holds the ramp early, and a fast
   path charges LIM one way above 1.25 I_LIM. Notes 8.11 and 8.12 changed
   both.

8.5 Ringing at slow_cold
   With the summing amplifier railed the limit loop becomes type 2 through
   the Miller capacitor. MLIM at 2/2 with 50 kOhm and 4 pF on LIM damps it.

8.6 25 mA start stalled at slow_cold
   An NMOS-threshold detector of the gate floor tripped at G = 0.5 V. A
   comparator against 0.3 V replaced it.

8.7 Timestep stalls at the VIN trace
   Runs stalled with a timestep too small at the VIN trace. 2 pF on VIN in
   spice/ortrip.spice, an estimate of the pass array's n-well that the
   device models leave out, cured it.

8.8 Negative VOUT operating points
   The held ramp floated at DC, and operating points came out with VOUT at
   -2.9 V. A 1 nA pull-up on the ramp gives the regulated state a DC path.

8.9 Design-time start-up runs
   With the summing amplifier's output current scaled to 0.6 at fast_hot,
   the start settled in 96.8 us with a 99.5 mA peak, VOUT at most 1.2013 V
   and a 96.7 mA limit, so the limit covers the case of DR4 (schematic core). A
   1 ms VIN ramp at slow_cold, rerun on the circuit of notes 8.11 and 8.12
   with the extracted core, peaked at 120.7 mA from VIN with VOUT at most
   1.1997 V and within 2 % from 939.7 us (VSG at most 1.655 V) on a ramp to
   1.8 V; on a ramp to 3.3 V it peaked at 143.2 mA at 534.7 us, as VIN
   passed about 1.77 V, with VOUT at most 1.1997 V and within 2 % from
   557.3 us.

8.10 Hold logic against a 25 mA start at 3.3 V
   With 25 mA from the start at VIN 3.3 V, VOUT reached only 0.66 V at
   250 us (typical, extracted core). The hold node HN is pulled up by
   4 nA (MHP 0.3/10) and down by LIM, the gate-floor comparator and NEAR.
   After a NEAR pulse it climbs back only to about 1 V, so its inverter keeps
   HOLD up and the ramp creeps at 1.35 mV/us between pulses every 25 us. At
   1.8 V the gate-floor comparator (G against 0.3 V) never trips because the
   gate's floor there is about 0.48 V, and the ramp runs ahead of VOUT until
   the gate collapses at about 72 us, where NEAR and the fast path trip and
   the run stalls at a slow HOLD edge. A 20 nA pull-up (0.3/2) cured the
   3.3 V case at typical (about 185 us, 93 mA peak) but stalled the
   slow_cold start-up run, so it was taken back. The function bench now
   applies its 25 mA after a light start, and the slow start into 25 mA at
   3.3 V stands in signoff/pending. A hold with hysteresis is the likely
   cure. Note 8.12 removed NEAR from the hold instead.

8.11 Shorted output rang at slow_cold
   With VOUT shorted at VIN 3.3 V, slow_cold, the current peaked at
   141.0 mA, fell to 26.3 mA within 0.13 us and settled at 82.6 mA, a fall of
   68.2 %. The fast path, a 10 x copy of MPS against 12.5 x MREF, put about
   9 uA into the small LIM node above 1.25 I_LIM, a kick of about 0.45 V
   across RZ, and the gate overshot. On the same run (design-time, extracted
   core, no mismatch) a 5 x copy still fell 14.7 % and no fast path peaked at
   142.9 mA with a 1.9 % fall; a 2.5 x copy (MPS3 5/2, MREF3 6.25/2) fell
   0.0001 % from a 127.5 mA peak, and is kept.

8.12 Hold chatter at the NEAR boundary
   The settling run of the regulation bench stalled with a timestep too small
   at the VIN trace at slow_cold, VIN 3.3 V, mismatch sample 3 (CI run of
   commit 8913a81). A transient of the same start showed HOLD toggling every
   4 us from 20 us on, the gate swinging between 1.95 and 2.5 V: the inrush
   set by the ramp (65 mA at slow_cold without mismatch, from the 25 nA of
   MPC 0.3/6) came within that sample's mismatch of NEAR (75 mA), and every
   NEAR pulse held the ramp until the 4 nA pull-up brought HN back. The
   same bang-bang hold made the start into 25 mA at 3.3 V slow (note 8.10).
   A slower ramp (MPC 0.6/16) cured the sample and the 25 mA start, but
   the start at slow_hot took 197.5 us and the 25 mA start at 1.8 V 212.9 us;
   0.6/12 and 0.6/10 still chattered at typical and stalled the slow_cold
   start-up run. NEAR now leaves the hold logic and throttles the ramp's
   charge instead: MPN (1/1) in series with MPC turns off as NEAR rises, and
   0.6 pF from NEAR to VIN keeps that loop well below the regulation loop's
   crossover. A start that asks for more than NEAR's current runs at about
   that current with no hold, and the ramp's rate stays as it was. NEAR moved
   from 0.9 to 0.7 I_LIM (MREF2 1.4/2), which took the slow_cold start-up
   peak from 150.7 to 148.1 mA (0.8 I_LIM gave 150.7 mA). Sample 3 then
   settles at slow_cold, 3.3 V, and the 25 mA start at 3.3 V settles in
   122 us at typical and 133 us at slow_cold with two HOLD edges
   (design-time runs of the start-up deck with its load at 25 mA, extracted
   core, no mismatch).

8.13 Gate collapse at VIN 1.8 V
   In a design-time trace of the start at VIN 1.8 V, slow_cold (extracted
   core, no mismatch, the circuit of note 8.12 with NEAR at 0.9 I_LIM), the
   start draws about 62 mA with the gate near
   0.44 V and the error amplifier's output at its floor, since the ramp runs
   slightly ahead of FB. Near VOUT = 0.69 V the gate falls to 0.07 V within
   0.5 us and the current jumps to about 148 mA before the gate-floor
   comparator and the limit pull it back; the start-up peak of 148.1 mA at
   slow_cold comes from this, 1.9 mA inside its row. Neither NEAR nor the
   throttle sees it in time, because the 62 mA lies below NEAR. Not changed.

9 Crossed corners
-----------------

Each block's short bench ran once at the nine crossings of the
specification's ranges (`make crossed`, benches/crossed.toml) with the core
extracted and no mismatch, on the circuit of commit d141d6f (the throttle of
note 8.12 and the fast path of note 8.11). The command benches (stb_amps,
stb_loop, psr) of that scan settled with the pseudo-transient and 1 us step of note 4.7, and
stb_amps at sf 125 C stopped in its settling run; it was rerun alone with
the 200 ns step. With the settling start of note 4.7 (commit 18a485b),
stb_amps, stb_loop and psr ran again at all nine crossings: every one
settled and its figures matched the table below within 0.1 %. The startup
bench was rerun at all nine crossings with its
25 mA start at 3.3 V (commit 87e400f, same circuit). Figures are the worst
of each bench; "ring" is the fall of the shorted current below its settled
value (row limit_ringing, at most 5 %), "peak" the start-up peak VIN current
(row start_input_peak, at most 150 mA) and "25 mA" the slower of the two
starts into 25 mA (row load_start, at most 200 us).

=================  ======  ======  =======  ========  =======  ========  =======  ======
Corner             pm_sum  pm_ff   pm_loop  function  psr      peak      25 mA    ring
=================  ======  ======  =======  ========  =======  ========  =======  ======
ss -40 C 3.3 V     53.9    57.7    83.0     0.19 %    81.8 dB  155.7 mA  103 us   0.0 %
bcs
ff 125 C 1.8 V     62.9    61.5    77.7     0.11 %    75.4 dB  86.0 mA   171 us   0.1 %
wcs
ff -40 C 3.3 V     54.5    61.7    78.8     0.14 %    77.9 dB  137.3 mA  123 us   11.4 %
sf 27 C            60.4    57.6    79.9     0.14 %    78.7 dB  138.8 mA  128 us   0.0 %
sf 125 C           62.4    58.8    80.2     0.13 %    76.0 dB  113.4 mA  141 us   0.0 %
fs 27 C            61.3    57.2    80.5     0.17 %    76.4 dB  108.8 mA  130 us   0.0 %
fs 125 C           61.9    58.4    81.0     0.15 %    72.7 dB  93.8 mA   145 us   0.0 %
tt -40 C 1.8 V     60.3    55.8    79.3     0.16 %    76.2 dB  146.1 mA  121 us   7.0 %
tt 125 C 3.3 V     59.0    62.9    80.4     0.14 %    77.6 dB  114.2 mA  139 us   0.0 %
=================  ======  ======  =======  ========  =======  ========  =======  ======

Every operating point converged and every start completed, the starts into
25 mA at the cold crossings included, which stalled on the circuit before
note 8.12. The amplifiers and the loop keep at least 53.9 degrees, PSR at
1 MHz at least 72.7 dB, the bias start-up 3.8 to 6.6 us with its current at
8.0 to 13.2 uA. What failed: the start-up peak reached 155.7 mA at ss,
-40 C, 3.3 V with bcs passives, and the shorted current fell 11.4 % (ff,
-40 C, 3.3 V) and 7.0 % (tt, -40 C, 1.8 V) below its settled value. The
peak comes from the gate collapse of note 8.13 and the falls from the fast
path of note 8.11, both strongest in the cold; they stand in
signoff/pending as crossed_cold_limit.

10 Open at the end of this work
-------------------------------

10.1 Gate collapse at VIN 1.8 V
   The start-up peak at slow_cold (148.1 mA) and at the ss cold crossing
   (155.7 mA) comes from the collapse of note 8.13. A likely mechanism, not
   checked by a run: with the error amplifier's output at its floor, the
   summing amplifier cannot hold the gate once the feed-forward output's
   share at SN exceeds VE's, and the gate falls to the rail. A floor
   on VE below its regulating range, or a throttle that also sees the error
   amplifier at its floor, is the likely cure. Not built.

10.2 Cold ringing of the limit
   The 2.5 x fast path of note 8.11 still lets the shorted current fall 11.4
   and 7.0 % below its settled value at two cold crossings. Not traced.

11 Behavioural model
--------------------

The figures of this section come from the model bench (`signoff sim
signoff/ortrip.toml model`, extracted core, no mismatch) run while the model
was written, on commits df0433c to 39337cb, and from the same deck run by
hand with its fixtures changed. They are named "design-time" in the
datasheet.

11.1 Decomposition of the supply rejection
   The model's PSR is (Pv + Pg (Af As + D)) / (1 + T), with Pv and Pg the
   output's response to VIN and to the gate with the gate forced through
   1 F, Af, As and D the feed-forward amplifier, the summing amplifier and
   the gate's own supply feed with the sense pin held still through 1 F and
   1 GH, and T the return ratio at the sense pin by Tian's probe. Composed
   from the raw .ac records at typical it matched the closed regulator's
   .ac PSR within 0.01 dB from 10 kHz to 30 MHz, so the error of the model
   is that of its fits. The cancellation is deep: at 1 MHz 1 + Pg A / Pv is
   -28.6 dB, so the fits of Pg, Af, As and D must hold the gate ripple to
   about 1 % and 0.5 degree there.

11.2 Supply feed needs eight poles
   D rises from 0.002 at 10 kHz to 0.93 at 4 MHz (VIN reaches the gate
   through the pass device's gate capacitance against the summing
   amplifier's output impedance). A fit by absolute error left 24 % error
   at 1 MHz, and a fit by relative error was worse, being held by the small
   values at low frequency. Each point is now weighted by 1 / max(\|H\|, 3 %
   of the largest \|H\|); D then fits with eight poles and zeros at 0.06 %,
   and the composed model at typical matched the transistors within 0.13 dB
   over the band.

11.3 Ripple through the regulation tables
   The first model run in Icarus read 80.8 dB at 1 MHz against 77.8 dB
   from the transistors and 102 dB against 87 dB at 100 kHz, while the
   same sections evaluated as a transfer function and as their bilinear
   discretisation both agreed with the transistors. The line table of the
   DC sweep was applied to VIN at once, with a slope of -85 dB on one side
   of the fitted point and none on the other (the table began at 1.8 V), a
   ripple of the size of the regulator's own. The tables now see VIN and the
   load through a 10 Hz low-pass, and the DC part of the fitted blocks is
   taken out through the same low-pass, so that a ripple reaches VOUT
   through the fitted blocks alone. The line sweep starts at 1.75 V. The
   model then read 77.93 dB against 77.85 dB.

11.4 Poles on z = -1
   A first-order or constant section, transformed as a biquad, had a pole
   and a zero at z = -1, left to cancel in rounding. Each section is now
   transformed at its own order. It did not cause 11.3.

11.5 Planted ratio fault too weak
   A strap across one Rs3 unit (Rs3 from 2.35 to 1.35 units, gate ripple
   1.78 times VIN) left the model's PSR at 1 MHz at 53.8 dB at typical, the
   transistors 53.8 dB as well, above the 50 dB of the model's own row. The
   planted fault rs3_units_strapped straps both full units instead (Rs3 the
   trim segment alone, gate gain from VFF 17): 44.3 dB at typical and
   40.0 dB at slow_hot, model and transistors within 0.04 dB. So a ratio
   slip of one unit in Rs3 is not caught by the 50 dB rows at typical; it
   costs 24 dB.

12 Time of a CI pass
--------------------

12.1 A regular expression took half a minute a run
   The settling run's ASCII raw file (1916 vectors, three points) was split
   by a Tcl regular expression with a non-greedy group followed by a greedy
   one, which took 28 s on every command bench run, 5500 s of the CI run of
   commit 0aa93c2. It is split by string search now in 30 ms, with the same
   node voltages to the last digit.

12.2 Settling steps of 1 us
   The settling decks of two regulation runs of the CI run of commit
   0aa93c2, run by hand with steps of at most 1 us, gave the same node
   voltages as with 200 ns within 0.3 uV (slow_cold 3.3 V and fast_hot
   1.8 V) in 40 % of the time. But in the regulation bench at slow_cold (32
   runs, `signoff sim`, extracted core, commit b6444bf with the step
   changed) 6 runs stopped with a timestep too small at the VIN trace near
   23 us. PWL points every 200 ns up to the end of the supply's fall, to
   hold the step short during the start only, made each settling run of
   that bench take 42 to 48 s against 21.7 s in the CI run of 0aa93c2,
   since ngspice cuts its step at every breakpoint. Two more attempts with
   1 us steps on the same 32 runs (commit b8cc8d5 with the settling run
   changed) failed as well: 10 Ohm across the VIN trace's inductance, with
   no DC effect, left 4 runs stopped near 17 us, and 50 Newton iterations a
   time point (itl4) left 9. The step stays at 200 ns.

12.3 Shorter 10 MHz transient
   The 10 MHz transient of the psr bench (stretch row only) now takes ten
   periods after 2 us in place of twenty after 3 us. At typical, without
   mismatch (`signoff sim`, extracted core, commit 39337cb's decks) it read
   32.38 dB against 32.32 dB from .ac in the same run.

12.4 A model testbench of two minutes, run twice
   In the clean-clone CI run of commit 45c66a0 (36.5 minutes, every row and
   fault as in run C) the model's testbench took 1 minute 46 s in `make
   model` and again in the tests, both instances stepping every nanosecond
   for 300 us. The instance of the DC and load-step checks now steps every
   10 ns and that of the PSR check every 5 ns (200 steps a period at 1 MHz)
   for 200 us, which takes 14 s, and `make check` runs it once, in the
   tests. The load-step checks now take the decay at the model's own step
   times, since the step is seen at the next model step.

12.5 A 10 uF board did not settle
   In `make review-board` (run E) the board with a 10 uF capacitor stopped
   in its settling start at typical, with a timestep too small at the VIN
   trace near 39 us, at the 200 ns steps that every other run takes; the
   same board ran at slow_cold (90.1 degrees). Not traced; the datasheet
   gives that row as not run.

12.6 The planted ratio fault ran its corners two at a time
   In the clean-clone CI run of commit 88ca57e (34.1 minutes) the fault
   check ran rs3_units_strapped's four model bench runs two at a time, 5.3
   minutes, the longest of the faults. The fault now aims at
   model_psr_own_typical, the typical run of the model's own row, which it
   fails at 44.3 dB; the row at every corner stays as it was.

13 Drawn schematics
-------------------

The five leaf cells were redrawn with rails, wires and the size reasons
beside their devices. Each netlists to the same sorted netlist as before
(the five netlists of commit d8a7837 against those of f703bdb, compared
without their path line). Some nets keep labels away from the ports: SN and
FN, whose networks sit in a band below the amplifiers; the tail bias NB of
the feed-forward amplifier; the 17 bias-generator devices whose body is on
another net than their source, where the kit's symbol puts the body pin in
its own parameter text. The kit's rppd symbol prints its value as a long
formula that xschem 3.4.7 does not evaluate; the plots of `make plots` show
the evaluated value, the editor the formula. Three planted faults were
rewritten for the new drawings and still change the same netlist line.

14 Drawn leaves
---------------

The pass device, the error amplifier and the bias generator are drawn by
one Magic script each (layout/ortrip_pass.tcl, ortrip_error_amp.tcl and
ortrip_bias.tcl) over the primitives of layout/draw.tcl, and every leaf is
simulated from its own extraction with parallel fingers merged (`make
layout`, layout/extract.tcl). The figures of this section come from
`signoff sim` runs at the named corners without mismatch, on the commits
named, unless a note says otherwise.

14.1 Merged extraction of the core
   Magic's extraction of the core (101 transistors, 1027 fF of wiring)
   against the merged one (26 transistor lines, 1002 fF), with the other
   leaves still schematics, at typical (commit 2779134): psr_1mhz 77.809
   and 77.807 dB, pm_sum_amp 61.18 and 61.41 degrees (crossing 6.75 and
   6.75 MHz), pm_ff_amp 57.43 and 57.83 degrees (14.88 and 14.87 MHz). The
   merge loses 2.4 % of the wiring, which is all that moves. A first
   merged netlist read pm_ff_amp 56.05 degrees and a summing crossing of
   6.02 MHz, because its devices lacked pre_layout=0: the kit's models then
   add their own estimate of fringe and overlap capacitance on top of the
   extracted wiring. The Makefile now adds pre_layout=0 to every MOS of a
   merged extraction and checks that none is missed.

14.2 Settling start
   A settling run that started with the output capacitor preset to 1.2 V,
   VIN rising straight to the corner's supply and the soft-start ramp
   pulled to VIN by 10 kOhm after 30 us (commit 2779134) settled the
   regulation bench in 11.2 s against 14.3 s at typical and in half the
   time at 3.3 V. With every leaf drawn it stopped in the psr bench at
   typical with a timestep too small at the VIN trace at 42.4 us, when the
   fast ramp had thrown the gate to 0.03 V and 152 mA through the pass
   device; a ramp moved at 0.4 uA stopped at 31.1 us, and 20 Ohm across the
   VIN trace's inductance in the settling deck changed neither time. The
   settling run now starts at 3.3 V as before (note 4.7), and from 160 us a
   fixture moves the ramp toward VIN at 0.1 V/us, so the node voltages are
   taken at 260 us whatever the corner's supply, where the ramp's own climb
   took 400 us plus 400 us a volt above 1.8 V. The figures are the same as
   with the old start to the last digit at fast_hot and slow_cold
   (regulation, commit 2779134's circuit). In a clean-clone CI run of
   commit fd8f49a three of the 160 settling runs at slow_cold (psr sample
   7, regulation sample 11 at both supplies) still stopped with a timestep
   too small at 4.3 us, where VIN crossed the monitor's threshold with the
   samples' mismatch; the same decks run by hand went through with steps of
   150 or 100 ns, and with 300 fF more on UV the regulation runs did but the
   psr run did not. A settling run that stops with a timestep too small is
   now repeated with steps of 150 ns, then 100 ns; any other fault, or a
   stop at 100 ns, still ends the run.

14.3 Rows moved by drawing
   With every leaf drawn (commit b72f9f6, before the pre_layout=0 of note
   14.1) psr_1mhz fell to 49.8 dB at
   typical, with the error amplifier's input coupling at -54 dB against
   -78.8 dB before. Drawing one leaf at a time placed the loss in the bias
   generator (54.4 dB), and its extraction showed 32 fF from VIN to VREF:
   the VREF track ran beside the VIN track across the whole channel. Moved
   to the bottom of the channel it left 0.3 fF and 63.8 dB, then the bias
   lines IB_EA to IB_FA beside VREF and the NMOS cascode gate VC beside FB
   (22.3 fF, which alone moved the gate ripple from 0.90 to 0.98 of VIN in
   a run with that capacitance removed). The channel now holds FB, VSS and
   VREF at its bottom, with the sources of the bias cascodes above VREF
   (67.7 dB with the bias alone drawn). The capacitor CN, whose VIN plate
   lay over the channel, was turned so that its channel-side plate is NEAR.
   The error amplifier drawn alone gives 71.8 dB, its gate ripple 1.08
   times VIN against 1.0025 with its schematic; removing each of its
   larger couplings onto VE in turn moved the gate ripple by less than
   0.5 %, so the cause lies in the folded branch as drawn, not in one
   capacitance, and it is not traced. With every leaf drawn PSR at 1 MHz
   reads 66.6 dB at typical, 62.0 at slow_cold, 64.3 at slow_hot and 74.6
   at fast_hot with VIN at 3.3 V (commit b3ddfbf), against 70.3 to 77.8 dB
   with the three leaves as schematics, and 58.3 to 69.5 dB over the 32
   mismatch runs of the psr row at VIN 1.8 V in the clean-clone CI run of
   commit ba063a7.

14.4 Start of the drawn bias at slow_cold
   The start to 3.3 V at slow_cold stopped with a timestep too small at
   4.3 us, where VIN crossed the monitor's threshold and the monitor's
   inverter snapped with no more load than its wiring; the schematic had
   100 fF of estimates on nearby nodes. 100 fF on UV, or on UO, let the
   same start run through. CU (8 by 8 um, 96 fF) now loads UV.

14.5 Sense device and limit mirrors
   The sense device is one whole 10 um finger at the array's centre (1:440)
   and the division to I_LIM moved into the sense mirror (MD1 of 22 fingers
   of 5 um against MD2 of one); the limit's NMOS mirrors are fingers of
   0.5 um (MNR 9, MREF 4, MREF2 3, MREF3 10) and the PMOS ones fingers of
   2 um. MREF2 of 3 fingers puts NEAR at 0.75 I_LIM in place of 0.7, and
   the fast path is 2 x MPS against 2.5 x MREF. With 23 MD1 fingers and the
   other leaves schematics the shorted current read 83.0 to 101.6 mA at
   3.3 V and the start peak at slow_cold 150.9 mA, over its 150 mA row.
   24 fingers, meant to lower the limit, raised it (85.8 to 104.7 mA with
   every leaf drawn, start peak 152.2 mA), because a larger MD1 passes a
   smaller share of the sense current to LIM. With 22 fingers the limit
   reads 78.7 and 81.1 mA at slow_hot and slow_cold, the start peak at
   slow_cold 147.6 mA and the 25 mA start at slow_hot 185.0 us (commit
   9828885 with MD1 changed, every leaf drawn).

14.6 A short landing on the regulated output
   0.1 Ohm landing on the VOUT pin at 25 mA and 3.3 V discharges the output
   capacitor through the trace with a time constant near 0.45 us, so VSNS
   falls 25 % in 110 ns. The error amplifier slews VE from 0.48 to 0.02 V in
   about 100 ns (a few microamperes into some 100 fF), the summing amplifier
   takes the gate from 2.27 to 0.69 V by 200 ns, and the VIN current peaks
   at 488 mA at 0.24 us; LIM reaches 0.75 V only then, and the current is
   held at 96 mA by 1.7 us (typical, every leaf drawn, design-time run of
   the startup deck's landing). Three attempts, each on the same run with
   the pass cell's netlist changed: the fast path four times stronger
   (MPS3 and MREF3 times 4) gave 381 mA; RZ 3.25 times larger, so that
   the same excess current lifts LIM further at once, gave 402 mA; both
   together 342 mA and a limit that rang. The peak comes within 0.2 us,
   before any current-mode loop with microampere currents can act, and the
   parts that set it, the error amplifier's slew and the summing
   amplifier's drive, are what the regulation loop needs for its 1 MHz
   bandwidth. A floor on VE would also hold the 25 mA start at VIN 1.8 V,
   which needs VE down to about 0.17 V. The row short_on_peak stays open.

14.7 Current paths of the pass cell
   The pass path is sized for 120 mA at 125 C at half the densities of the
   kit's table. The array is 7 rows of 63 fingers under one n-well and
   ring (31, the sense finger, 31), each row with four Metal3 straps, and
   eight TopMetal1 teeth over Metal4 and Metal5 take the straps to a 17 um
   VIN bus on the north and a 17 um VOUT bus on the south. The cut counts
   below were counted on the GDS of commit 9828885 by a KLayout script run
   by hand.

   ============================  =========  =========  ========
   Level                         VIN side   VOUT side  Needed
   ============================  =========  =========  ========
   Contacts                      6699       6670       800
   Via1                          5544       5520       600
   Via2                          2310       2236       600
   Via3                          2688       2664       600
   Via4                          8016       8016       600
   TopVia1                       2280       2280       172
   TopMetal1 at the bus edge     23.4 um    23.4 um    16 um
   TopMetal1 bus                 17.0 um    17.0 um    16 um
   ============================  =========  =========  ========

   The most loaded tooth carries about 37 mA against 44 mA for its
   5.855 um, and the most loaded Metal3 strap 1.13 mA against 2.2 mA. The
   Metal1 of a column carries 0.14 mA against 0.15 mA on its own, 0.35 mA
   with the Metal2 above it. Two n-tap strips beside the sense column keep
   every source within 20 um of a tie (LU.a).

14.8 Time of the benches on the drawn leaves
   Each bench was run once at typical with every leaf drawn (`signoff sim
   signoff/ortrip.toml BENCH --corner typical --samples 0 --at vdd=1.8`,
   commit 8ae5d18; startup with the deck of the last paragraph), four at a
   time on the eight cores. The times include signoff's own preparation of
   the netlists, some 5 to 10 s a call, which a whole `signoff run` makes
   once. The runs column counts the runs of one CI pass of
   signoff/ortrip.toml.

   ============  ======  ==============  ================
   Bench         Runs    CPU s a run     CPU min in all
   ============  ======  ==============  ================
   function      4       107             7.1
   regulation    128     33              70
   psr           32      89              47
   load_step     4       76              5.1
   stb_loop      4       43              2.9
   stb_amps      4       51              3.4
   startup       4       413             28
   model         4       99              6.6
   bias_startup  4       40              2.7
   iq            1       51              0.9
   ============  ======  ==============  ================

   The startup bench at 410 s a run is the long pole of a pass; its two
   landing runs take 20 ns steps for their whole 250 us. Steps of at most
   50 ns away from the landing took a run at typical to 327 s with the same
   figures within 0.02 mA, but in the clean-clone CI run of commit 248cc3f
   two of the four runs (typical, fast_hot) stopped with a timestep too
   small at 219.997 us, where the landing's conductance, a B source ramped
   by time, has a corner that the steps did not meet. The landing is now
   ramped by a PWL source, whose corners are breakpoints, at 20 ns steps:
   every corner ran through (413 s a run, commit 248cc3f with the deck
   changed).

   Whole passes of `bash .ci/run` on clean clones, eight cores: commit
   ba063a7 in 25.6 minutes and 148 CPU minutes, and commit 0b5dde3 (the
   same circuits and benches, documents changed) in 29.4 minutes and 171
   CPU minutes, with five settling runs repeated at shorter steps against
   two, and the same figures to four digits. A pass is within the aim of
   30 minutes and 200 CPU minutes, but by little; the regulation bench's
   128 runs and psr's 32 are two thirds of its time.

14.9 Finger counts of the drawn error amplifier
   The error amplifier was drawn with wider fingers than its schematic gave
   for some devices (MT 14 of 20 um against 56 of 5 um, MT2 7 against 28,
   M4 and M5 16 of 10 um against 20 of 8 um, MB1 8, MB2 and MB3 2, M8 and
   M9 6, M10 and M11 3, MB5 3). LVS matched on total width, but the
   schematic would have simulated other diffusion areas than the layout.
   The schematic now gives the drawn counts, so that both describe the same
   devices.
