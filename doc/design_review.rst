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
it. Figures are from `signoff run signoff/ortrip.toml` on the schematic unless
the entry says otherwise. Cases R1 and R2 come from a second reading of the plan with the
specification, made without simulation.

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
     - Rz (25 kOhm, about Rff1/2) in series with Cff1 bounds the noise gain.
       The lead stays, because without it the ripple at the gate lags by 9 to
       14 degrees at 1 MHz against the 5 degree budget.
     - stb_amps at every corner (pm_ff_amp, 66.2 degrees worst). The planted
       fault ff_lead_without_rz drops the margin to 40 degrees at typical.
       The run without the lead was made only in a design-time block bench
       that is not part of the project (71 to 85 degrees without, 62 to 77
       with), so the side-by-side run in stb_amps is pending.
   * - DR2
     - At fast_hot and 0.1 mA the pass device needs VSG near 0.2 V, above the
       summing amplifier's planned swing.
     - serious
     - The summing amplifier's output stage reaches within 0.1 V of VIN while
       it sources Rs1's current (0.05 to 0.09 V in its design-time block
       bench, not part of the project). In the sign-off run the pass device needs
       VIN - VG of 328 mV at least at 0.1 mA (fast_hot, VIN 3.3 V).
     - regulation prints vin_minus_vg_light_mv at every corner and supply;
       stb_amps at fast_hot (55.7 degrees, the worst summing loop).
   * - DR3
     - With the input pair's well on VIN, gate-to-body capacitance and unequal
       source impedances inject VIN ripple into the EA inputs and cap PSR near
       42 dB.
     - serious
     - The input pair's well is tied to its common source, the tail has a
       cascode, and a 20 kOhm resistor on the VREF gate balances the source
       impedances. In the closed loop the figure (V(FB) - V(VREF)) / V(VIN)
       carries the loop's own error (half the VOUT ripple), so it reads
       -71.5 to -76.4 dB over corners and samples while PSR at 1 MHz is 70.9
       dB or more.
     - psr prints ea_input_coupling_db. The -90 dB target is held only in
       the error amplifier's design-time block bench (-93 to -97 dB, not part
       of the project), and the 10 fF sensitivity run is not built (pending).
   * - DR4
     - At fast_hot the Rs network holds the pass gate low before the bias is
       up, so the pass device passes 0.6 to 0.8 A and VOUT overshoots.
     - serious
     - A keeper holds G at VIN until the bias is up, and the error amplifier
       follows a 50 us soft-start ramp.
     - startup at every corner prints peak VOUT, peak input current, peak
       VSG and VSD and the settling time. VOUT never passes 1.2012 V, but at
       fast_hot the input current peaks at 478 mA at the end of the VIN ramp
       (pending, startup_inrush). The run with the summing amplifier's
       output current scaled to 0.6 is not built (pending).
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
       2.62 and 2.98 V at most, both at fast_hot during start-up.
   * - DR7
     - With VCM at 0.5 V and an EA gain of 31.6 the finite-gain term exceeds
       its 4 mV allocation.
     - minor
     - VCM at 0.55 V and an EA gain of 49 to 88 over corners (in the error
       amplifier's design-time block bench, not part of the project).
     - regulation prints ve_minus_vcm_mv at every corner: -38.5 to 23.7 mV
       over corners, supplies and samples.
   * - DR8
     - The model row at VIN 3.3 V had no transistor PSR run to compare with.
     - minor
     - The model row runs at VIN 1.8 V, and the model bench runs its own
       transistor PSR.
     - model bench, not built yet (pending).
   * - DR9
     - The first CPU count of one CI pass was 110 minutes, not 170.
     - minor
     - Operating points start from fitted hints, so the op-based benches
       take seconds. Faults aim at stb_amps and iq.
     - One whole sign-off run took 5 min 37 s on eight cores (39 CPU
       minutes), the two planted faults included.
   * - R1
     - Nothing puts the extracted core into the regulator, so PSR could pass
       on the schematic core and ship below 50 dB.
     - serious
     - The psr and model benches will instantiate the freshly extracted
       ortrip_core with mismatch, and fail when that netlist is missing.
     - Not built until the core is drawn (pending,
       extracted_core_in_regulator).
   * - R2
     - Error figures with only an upper limit pass any large negative error:
       VOUT at 0 V would read -100 % and pass function.
     - serious
     - function.vout_error_pct and psr.psr_crosscheck_db are sizes, so an
       error of either sign counts. regulation stays signed with limits on
       both sides. model.psr_error_db will be a size too.
     - tests/post.test (function-dead gives 100 %, psr-crosscheck-below and
       -above both give 10 dB) and tests/measure.test (error-signs).
