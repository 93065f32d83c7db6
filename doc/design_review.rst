.. ============================================================================
.. design_review.rst  Faults found in the plan, and their cover
.. ============================================================================

Ortrip design review
====================

1 Scope
-------

The plan was broken by reading it against the specification, working concrete
cases through it at the worst corner. Each fault below names the failing case,
its severity, the fix or the reason for none, and the test or run that covers
it. Figures are from the runs that the README names (H, `bash .ci/run` on
a clean clone of commit ba063a7, with every leaf drawn, for DR20 to DR32;
C, `bash .ci/run` on a clean clone of commit 3586083, with the bias, error
amplifier and pass device still schematics, for the earlier cases; B, the
crossed-corner scan and the
design-time runs of the design notes, without mismatch; D, the design-time
runs of the behavioural model; E, `make review-board`), with the summing
and feed-forward amplifiers extracted from the drawn core, unless the entry
says otherwise. Cases R1 and R2 come from a second reading of the plan
with the specification, made without simulation. DR10 to DR19 come from a
review of the first cut, run at the four corners and at nine crossed corners,
and of the revised start-up. DR20 to DR27 come from a review of the landing
with the drawn core, the model and the datasheet, and DR28 to DR32 from a
reading of the plan for the drawn macro.

2 Faults
--------

The table lists every fault with its present state. "Open" means the covering
run is not built yet and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A lead Cff1 across Rff1 puts a pole in the feed-forward amplifier's
       feedback factor at 3.5 times its zero and leaves about 35 degrees of
       margin.
     - serious
     - Rz in series with Cff1 bounds the noise gain. Rz is Rff1 (50 kOhm)
       with Cff1 at 0.64 pF now, which centres the 1 MHz gate phase within
       1 degree. The lead stays, because without it PSR at 1 MHz falls by 13
       to 25 dB (design notes 6.1).
     - stb_amps at every corner (pm_ff_amp, 57.4 degrees at typical, 57.4 to 61.7 over the corners, run C). make review-ff-lead
       runs stb_amps on the schematic with and without the lead: summing
       margins 64.8/64.7, 66.5/66.3, 67.6/67.4 and 61.3/61.3 degrees and
       feed-forward margins 78.7/80.4, 78.8/80.9, 80.8/82.8 and 83.4/86.1
       degrees at typical, slow_cold, slow_hot and fast_hot. The planted
       fault ff_lead_without_rz (schematic and layout) breaks the loop on
       the extracted core.
   * - DR2
     - At fast_hot and 0.1 mA the pass device needs VSG near 0.2 V, above the
       summing amplifier's planned swing.
     - serious
     - The summing amplifier's output stage reaches within 0.1 V of VIN while
       it sources Rs1's current (0.05 to 0.09 V in its design-time block
       bench, not part of the project). In the sign-off run the pass device needs
       VIN - VG of 328 mV at least at 0.1 mA (fast_hot, VIN 3.3 V).
     - regulation prints vin_minus_vg_light_mv at every corner and supply;
       stb_amps at fast_hot (56.4 degrees, the worst summing loop, run C).
   * - DR3
     - With the input pair's well on VIN, gate-to-body capacitance and unequal
       source impedances inject VIN ripple into the EA inputs and cap PSR near
       42 dB.
     - serious
     - The input pair's well is tied to its common source, the tail has a
       cascode, and a 20 kOhm resistor on the VREF gate balances the source
       impedances.
     - The error amplifier's design-time block bench, loop open: the
       differential ripple at the gates, (V(FB) - V(VREFG)) / V(VIN), is -93
       to -105 dB over the four corners. psr prints the same figure in the
       closed loop (ea_input_coupling_db, -80.5 to -71.9 dB over the 32 runs of C), where it carries the
       loop's own error. make review-coupling gives the sensitivity (DR13).
   * - DR4
     - At fast_hot the Rs network holds the pass gate low before the bias is
       up, so the pass device passes 0.6 to 0.8 A and VOUT overshoots.
     - serious
     - A keeper holds G at VIN until the bias is up; the current limit and
       the held ramp of DR10 bound the start after it.
     - startup at both supplies at every corner (141.2 us worst, slow_hot, and VOUT at most 1.2012 V, run C). The design-time
       run with the summing amplifier's output current at 0.6 at fast_hot
       settled in 96.8 us with a 99.5 mA peak and VOUT at most 1.2013 V.
   * - DR5
     - Breaking an amplifier loop at G/GFB or F/FFB leaves the main loop
       closed, so the return ratio crosses unity more than once.
     - serious
     - stb_amps holds the main loop open for AC with 1 kH in series with
       VSNS and 1 F to VSS, and the margin measurement refuses more than one
       unity crossing.
     - stb_amps at 0.1 and 25 mA at every corner; tests/measure.test
       (margin-two-crossings).
   * - DR6
     - An hv PMOS at 0.45 um sees more than 3 V at fast_hot.
     - minor
     - Every hv PMOS is 0.5 um or longer and every hv NMOS 0.6 um or longer.
     - startup and regulation print the peak VSG and VSD of the pass device:
       1.73 V (slow_cold) and 3.30 V (VIN with VOUT still at 0 in the
       starts at 3.3 V) at most during start-up, run C.
   * - DR7
     - With VCM at 0.5 V and an EA gain of 31.6 the finite-gain term exceeds
       its 4 mV allocation.
     - minor
     - VCM at 0.55 V and an EA gain of 49 to 88 over corners (in the error
       amplifier's design-time block bench, not part of the project).
     - regulation prints ve_minus_vcm_mv at every corner: down to -39.2 mV
       over corners, supplies and samples (run C).
   * - DR8
     - The model row at VIN 3.3 V had no transistor PSR run to compare with.
     - minor
     - The model row runs at VIN 1.8 V, and the model bench runs its own
       transistor PSR.
     - model bench at every corner: the model within 0.055 to 0.117 dB of
       the transistors at 1 MHz (model_psr, run C); the fit never sees the
       transistor PSR it is compared with.
   * - DR9
     - The first CPU count of one CI pass was 110 minutes, not 170.
     - minor
     - Operating points come from a settling transient (DR11), and
       faults aim at short benches (iq, bias_startup, stb_amps, and the
       model bench for the model's fault).
     - Run C took 32.1 minutes on eight cores, over the 30-minute aim:
       each command bench run starts the regulator in a settling transient
       of 40 to 57 s (design notes 4.6, 4.7 and 12; pending, ci_time).
   * - R1
     - Nothing puts the extracted core into the regulator, so PSR could pass
       on the schematic core and ship below 50 dB.
     - serious
     - The core's cell in signoff/ortrip.toml carries its layout, so every
       bench, psr with its eight mismatch samples included, simulates the
       freshly extracted core, and a missing layout fails every row.
     - psr_1mhz on the extracted core with mismatch (70.3 dB worst over the 32 runs of C, slow_cold sample 6).
   * - R2
     - Error figures with only an upper limit pass any large negative error:
       VOUT at 0 V would read -100 % and pass function.
     - serious
     - function.vout_error_pct and psr.psr_crosscheck_db are sizes, so an
       error of either sign counts. regulation stays signed with limits on
       both sides. model.psr_error_db is a size too.
     - tests/post.test (function-dead gives 100 %, psr-crosscheck-below and
       -above both give 10 dB) and tests/measure.test (error-signs);
       post::model takes the same distance.
   * - DR10
     - The keeper lets go while VE, VFF, FB and the ramp sit near 0 V, so the
       summing amplifier drives the gate to its floor and the start draws
       159 mA at typical and up to 513 mA at fast_hot, with as much again
       after a VIN dip.
     - serious
     - A 1:1000 sense device in the pass array and a limit that acts through
       the summing amplifier's sink (DR19), a reference from VREF (DR18),
       and a ramp whose charge is throttled as the pass current nears
       0.7 I_LIM, which holds while the limit acts and is preset to FB
       (DR16, DR17; design notes 8.11 and 8.12).
     - startup at both ends of VIN at every corner, a 1 us ramp, a 25 mA
       start with a dip to 1.0 V and a shorted VOUT; rows start_input_peak,
       start_vout_peak, load_start, current_limit, short_input_peak and
       limit_ringing. Run A: the start peaks at 148.1 mA (slow_cold), the
       dip recovery at 113.9 mA, VOUT at most 1.2012 V; the shorted VOUT
       settles at 79.0 to 96.2 mA at 3.3 V with at most 3.9 % of ringing.
       At the cold crossed corners the peak reaches 155.7 mA and the
       ringing 11.4 % (run B, signoff/pending).
   * - DR11
     - 27 start hints named nets inside the core, which extraction renames,
       and the first hint set missed at crossed corners, where the failed
       attempt voided stb_amps and stb_loop.
     - serious
     - No hint files. benches/run.tcl starts each deck's own circuit in a
       transient (at 3.3 V, then VIN lowered to the corner's supply), steps
       the load up in the same transient, and starts Newton from the node
       voltages reached; any fallback message fails the run (design notes
       4.6 and 4.7).
       No deck names a net inside the core.
     - Every operating-point bench on the extracted core at every corner
       (every command bench of run C, the 32 psr and 128 regulation runs
       with mismatch included) and at the nine crossed corners (run B,
       design notes, section 9);
       tests/run.test.
   * - DR12
     - With the bias start-up broken the regulator stays at 5 uV and iq still
       passes; bias_startup passes a flat 2 pA record; start-up and function
       ran at one supply a corner.
     - serious
     - iq judges only a VOUT within 2 % of 1.2 V, bias_startup prints the
       final summing amplifier bias current for the row bias_window (5 to
       20 uA), and function and startup start both ends of VIN.
     - The planted fault bias_startup_pullup_off (1.7 pA, caught by
       bias_window); tests/post.test (iq-dead, function-one-supply).
   * - DR13
     - About 1 fF from VIN onto FB, the VREF gate or VE costs several dB at
       70 dB.
     - serious
     - The drawn core keeps VE, F, SN and FN between VSS tracks; its
       extraction gives 0.002 fF from VIN onto VE, 0.157 fF onto SN and
       0.011 fF onto FN. FB and the VREF gate lie in the error amplifier,
       which is not drawn yet.
     - make review-coupling at typical (.ac, schematic): 1, 3 and 10 fF give
       71.0, 62.2 and 52.0 dB onto FB, 73.2, 62.9 and 52.2 dB onto VREFG,
       and 83.5, 78.8 and 70.7 dB onto VE, against 87.0 dB with none; the
       10 fF transient on FB agrees within 0.002 dB.
   * - DR14
     - The error amplifier's folded branch carries 1.75 uA at slow_cold and
       several devices keep 26 to 53 mV of margin; the feed-forward output
       sink is in triode at fast_hot.
     - minor
     - Folded branch of three 20/2 units (5.2 uA at slow_cold), resized
       cascodes and mirror; the feed-forward sink at 50/1.
     - Design-time operating points (design notes 5.1 and 5.3). Every device
       but the NMOS stack keeps 100 mV; M4 to M7 keep 56 to 78 mV at the
       corner that limits each (pending, ea_margin).
   * - DR15
     - Above the board resonance the gate moves 2.4 times the VIN ripple at
       -94 degrees, 7 to 9 dB worse than a still gate, and the stretch row
       reads 32 dB.
     - serious for the stretch row
     - The lead became Rz = Rff1 with 0.64 pF, which halves its
       high-frequency boost. Two more attempts were worse (design notes 6.1).
       With the input held still slow_cold reaches only 40.1 dB.
     - psr prints psr_10mhz_db (stretch row, 31.4 to 36.2 dB over the 32 runs of C) and psr_ac prints the
       .ac PSR at 1 and 10 MHz with the feed-forward input working and held
       still at every corner (figures of the design-time runs in design notes 6.1; psr_ac has no row, so a sign-off run does not run it).
   * - DR16
     - A ramp reset on dropout restarts from 0 V, so VOUT falls to about
       0.66 V after a dip at 25 mA.
     - serious
     - The ramp is reset only by the VIN monitor and is preset to FB while
       it is reset, so it restarts from the present VOUT.
     - startup: the 25 mA start with a dip to 1.0 V for 40 us (recovery within 2 % in 19.4 to 36.4 us, VOUT at most 1.1984 V after it, run C).
   * - DR17
     - At slow_cold, 1.8 V and 25 mA the gate can sit at its floor near full
       charge, which a dropout re-arm would take for dropout, over and over.
     - serious
     - NEAR (0.7 I_LIM) throttles the ramp's charge, the ramp holds while
       LIM is up or the gate is below 0.3 V, and it resets only on the VIN
       monitor.
     - startup (load_start, starts into 25 mA at both supplies at every
       corner, 168.1 us worst, slow_hot, run C) and a 1 ms VIN ramp at
       slow_cold (design-time, 120.7 mA peak, VOUT within 2 % from 939.7 us
       on a ramp to 1.8 V; 143.2 mA on a ramp to 3.3 V).
   * - DR18
     - A reference from the beta multiplier spreads about 2:1, so the limit
       would span about 50 to 145 mA.
     - serious
     - 2 uA from VREF across 300 kOhm of rppd through a follower sets the
       limit and charges the ramp.
     - startup: current_limit at VIN 3.3 V and current_limit_low_vin at
       1.8 V at every corner (79.0 to 96.2 mA at 3.3 V and at most 80.0 mA at 1.8 V, run C).
   * - DR19
     - A clamp fighting the summing amplifier's railed sink either crosses
       near 350 MHz or lets the pass run about 0.5 A past the limit.
     - serious
     - The limit pulls down the gate of the summing amplifier's sink through
       MLIM (2/2), so its loop uses the summing amplifier's Miller
       capacitor, damped by 50 kOhm and 4 pF on LIM.
     - startup: the shorted runs at both supplies, limit_ringing (fall below
       the settled current after the peak, at most 3.9 %, run C; 68.2 % at
       slow_cold before the fast path was weakened, design notes 8.11). The run with the summing
       amplifier's output current at 0.6 (design-time, fast_hot) started in
       96.8 us with a 99.5 mA peak, so the limit covers DR4.

   * - DR20
     - The core's floor plan is 89 % empty, drawn by a channel router of one
       wire width and single-cut vias, which cannot draw a pass device that
       carries 120 mA.
     - serious for the next layouts
     - The pass device, the error amplifier and the bias generator are
       drawn by placement and explicit straps over the few primitives of
       layout/draw.tcl, with hand-ordered tracks and no router. The core is
       drawn again at about half its area with the feed-forward trim; not
       built yet.
     - the area of every drawn leaf (run H): pass 16,862 um2, error
       amplifier 20,215 um2, bias 29,655 um2 (CU added), core 44,535 um2
       unchanged. The core's redraw is open with the trim.
   * - DR21
     - The model gives 1.2 V from a dead supply, into 200 mA, and 2.0 V from
       a 1.0 V reference, with no warning.
     - serious
     - Dropout, limit, the VIN monitor's thresholds and warnings outside the
       fitted ranges (architecture 11).
     - open: the model over its whole range is not built yet.
   * - DR22
     - The model is fitted at 25 mA and the corner's VIN alone and compared
       only at 1 MHz.
     - serious
     - Fits at four loads and both ends of VIN, interpolated, and rows of
       the project's own on 100 kHz, 10 MHz, 0.1 mA, 3.3 V and the load step.
     - open: not built yet.
   * - DR23
     - Three one-line mutations of the model pass its testbench.
     - serious
     - Hand-computed answers that reach every path of a real fit, and the
       mutations as patches that must fail it.
     - open: not built yet.
   * - DR24
     - The datasheet claims boards beyond the combinations run.
     - serious
     - Claim narrowed to the specification's board.
     - closed: the 2.2 uF board keeps 42.7 degrees at slow_cold, every
       leaf drawn (datasheet run K); other boards were not rerun drawn.
   * - DR25
     - The datasheet lacks dropout, separate line and load regulation,
       noise, PSR over load and VIN, absolute maximum ratings, pin
       capacitance, macro area and the lowest current limit.
     - serious
     - Architecture 12.
     - open: comes with the drawn macro. The lowest current limit at VIN
       1.8 V, 53.9 mA at slow_hot, is in the datasheet's table (run H).
   * - DR26
     - 0.1 Ohm landing on the VOUT pin at 25 mA draws 0.4 to 0.5 A for
       about 2.5 us.
     - serious
     - The startup bench lands the short at both ends of VIN and prints
       short_on_peak_ma and the time to the limit, held by the project's
       row short_on_peak at 150 mA. Three attempts on the limit's speed
       reached 342 to 402 mA (design notes 14.6): the peak comes within
       0.2 us, set by the error amplifier's slew and the summing
       amplifier's drive.
     - startup at every corner (run H): 350.0 to 521.3 mA at VIN 3.3 V and
       110.7 to 160.1 mA at 1.8 V, held at the limit 0.6 to 3.9 us after the
       landing; short_on_peak stands open in signoff/pending.
   * - DR27
     - The sense device is a 4.4 um finger against 10 um fingers, and the
       limit's mirrors are single fingers of 1.4 to 6.25 um.
     - minor
     - The sense device is one whole finger at the array's centre (1:440)
       with the division in the sense mirror, and the mirrors are 0.5 um
       and 2 um fingers in integer counts (design notes 14.5).
     - startup: current_limit 78.7 to 96.1 mA at VIN 3.3 V over the
       corners, 88.2 mA at typical (run H).
   * - DR28
     - Magic's one transistor a finger makes every run about four times
       slower with all leaves drawn.
     - serious
     - layout/extract.tcl merges parallel fingers into m, and every leaf's
       merged netlist is its extracted netlist; the settling start is
       shortened (design notes 14.1, 14.2).
     - the core's figures with and without the merge (design notes 14.1),
       the bench times on the extracted leaves (design notes 14.8) and run
       H: 25.6 minutes and 148 CPU minutes on eight cores.
   * - DR29
     - The macro's bench probes nets that flattening renames and includes a
       second ortrip.
     - serious
     - Benches on the flat macro probe only labelled nets; the macro carries
       2 pF of drawn cap_cmim on VIN.
     - open: the macro is not drawn yet (signoff/pending macro_layout).
   * - DR30
     - The macro's 50 dB row would pass a 6 fF slip from VIN onto FB.
     - serious
     - No crossing of FB, VE or VREF by VIN, VINFF or G without a VSS plate,
       and a goal of 65 dB on the macro.
     - open: the macro is not drawn yet. Inside the leaves: FB and VREF
       lie at the bottom of the bias channel beside VSS and quiet tracks
       (0.06 fF and 0.33 fF from VIN after 0.8 and 32 fF first), and the
       error amplifier's FB and VREFG see 0 fF of VIN (design notes 14.3).
   * - DR31
     - The model starts 100 us early and never shuts down.
     - serious
     - The monitor's thresholds and a start at the ramp's rate from the
       present VOUT, with a comparison row.
     - open: not built yet.
   * - DR32
     - Metal sized at 105 C for a 125 C part.
     - minor
     - The pass path is sized for 120 mA at half the table's densities.
     - the widths and cut counts of the pass cell in design notes 14.7, at
       least 8 times the cuts needed at every level.

3 Planted faults
----------------

Each planted fault is a patch that the fault check applies to a copy of the
project. The table gives the row that catches it and the figures it moves,
with the run that showed each.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - Fault
     - Slip
     - Caught by
     - Figures it moves
   * - ff_lead_without_rz
     - Rz left out of the feed-forward lead, schematic and layout
     - pm_ff_amp: 25.3 to 28.7 degrees over the corners (run C)
     - the feed-forward margin, 57.4 to 61.7 degrees without the fault
       (run C); PSR at 1 MHz from 77.4 to 74.8 dB at typical (first cut,
       schematic)
   * - sum_bias_dropped_zero
     - the summing amplifier's bias reference MB drawn at 4 um in place of
       40 um
     - iq: 1351 uA at typical (run C)
     - the quiescent current, 307.7 uA without the fault; no other figure
       was run with it
   * - bias_startup_pullup_off
     - the start-up pull-up MS1 with its gate on VIN in place of VSS
     - bias_window: about 0 uA at slow_cold, three of four corners outside
       (run C)
     - the bias current after start-up, 7.0 to 15.2 uA without the fault
   * - rs3_units_strapped
     - both full Rs3 units strapped, so Rs3 is its trim segment alone
     - model_psr_own_typical: 44.3 dB (run C); 40.0 to 44.3 dB over the
       four corners of model_psr_own (CI run of 88ca57e)
     - the model's PSR at 1 MHz, 73.3 to 77.9 dB without the fault (run
       C), and the transistors' with it, within 0.04 dB of the model at
       typical and slow_hot (run D), so psr_1mhz would fail as well; one
       strapped unit left both at 53.8 dB at typical (run D, design notes
       11.5)
   * - rs1_unit_open (core)
     - one Rs1 unit with a mistyped net at its lower end in the layout
       script, so the Rs1 chain is open
     - lvs of ortrip_core (run C)
     - none simulated: the layout no longer matches its schematic

