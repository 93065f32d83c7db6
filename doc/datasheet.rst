.. ============================================================================
.. datasheet.rst  Ortrip 1.2 V, 25 mA LDO regulator datasheet
.. ============================================================================

Ortrip: 1.2 V, 25 mA LDO regulator with feed-forward ripple cancellation
=========================================================================

1 Design
--------

Ortrip is a low-dropout regulator hard macro for the PLL and converter
domains of a power-management chip on IHP SG13G2. It regulates 1.2 V at 0.1
to 25 mA from a VIN of 1.8 to 3.3 V into an off-chip 4 uF capacitor, sensed
at the capacitor by a Kelvin line. Its main figure is supply rejection at
1 MHz, where the ripple of a buck converter lands.

A conventional LDO loses its supply rejection above the bandwidth of its
loop, because the pass device's source follows VIN while its gate does not.
Ortrip uses feed-forward ripple cancellation (FFRC): a feed-forward amplifier
(FA) makes an inverted copy of the VIN ripple, scaled by the rppd ratio
Rff2/Rff1 = 0.4, and a summing amplifier (SA) adds it to the error
amplifier's output with the gain Rs1/Rs3 = 2.55, so that the gate moves with
VIN and the pass current stays still. Both gains are ratios of matched rppd
units, so the copy tracks process and temperature without a trim. The error
amplifier (EA) closes the main loop from the sense pin, as in any LDO.

.. code-block:: text

    VIN ─────┬──────────────────────────────────────────────┬──────────┐
             │ Rff1 ‖ (Rz + Cff1)                             │       ┌──┴──┐
    VSNS ──► + FA ── VFF ── Rs3 ──► − SA ── VG ───────────────┴──────►│ MP  ├── VOUT ── 2 mm ──┬── 4 uF
             − (Rff2 from VFF)      − (Rs1 from VG, Rs2 to VSS)       └─────┘                  │
    FB ────► + EA ── VE ──────────► +                                                         │
    VREF, ramp ► −  (R_E to VCM)                                    VSNS ◄──── 2 mm ──────────┘
    VSNS ── Rf1 ── FB ── Rf2 ── VSS        VSNS ── VCM divider ── VSS
    BG: beta-multiplier bias, start-up, gate keeper, soft-start ramp and current limit

The five blocks are the error amplifier, a PMOS-input folded-cascode OTA;
the summing and feed-forward amplifiers, each a two-stage Miller amplifier
with Rc-Cc compensation and resistive feedback; the hv PMOS pass device
(4.4 mm at 0.5 um) with its sense copies; and a beta-multiplier bias with
start-up, soft-start ramp and current limit. The summing and feed-forward
amplifiers with their rppd networks form the drawn core, laid out
common-centroid and extracted.

1.1 Port from the reference design
..................................

Ortrip ports the FFRC regulator of the dissertation "System and Circuit
Design Techniques for Silicon-Based Multi-Band/Multi-Standard Receivers"
(Texas A&M University, 2010, Chapter V) from 0.13 um bulk CMOS to SG13G2.
The changes and their reasons are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Reference design
     - Ortrip
     - Reason
   * - core devices, VIN 1.15 to 1.8 V
     - sg13_hv MOS only, VIN 1.8 to 3.3 V
     - VIN reaches 3.3 V, above the rating of the low-voltage devices
   * - VOUT 1.0 V
     - VOUT 1.2 V
     - the output feeds the 1.2 V core domain
   * - on-chip bandgap, 0.5 V
     - 0.6 V reference from a bench source through 10 kOhm
     - the reference moves to the bench, so the figures hold the
       regulator alone
   * - feedback and feed-forward resistors
     - rppd units, ratios drawn common-centroid
     - the ratio sets the cancellation and must track by construction
   * - compensation capacitors
     - cap_cmim
     - the kit's MIM capacitor, with a known bottom-plate parasitic
   * - output sensed at the pin
     - Kelvin sense (VSNS) at the capacitor pad
     - the force trace drop and its inductance stay out of the loop
       (Chapter V.C)
   * - no current limit
     - limit at 60 to 120 mA, a throttled soft-start and a gate keeper
     - a hard macro must survive a shorted output and a start into load
   * - optimum feed-forward gain set at 5 mA
     - set at 25 mA and VIN 1.8 V
     - the main figure is taken at full load and the lowest VIN

2 Pins and board
----------------

The macro has five pins.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Pin
     - Function
   * - VIN
     - supply, 1.8 to 3.3 V
   * - VSS
     - ground
   * - VREF
     - 0.6 V reference input (a gate, no DC current), driven through 10 kOhm
   * - VOUT
     - regulated output (force), 0.1 to 25 mA
   * - VSNS
     - Kelvin sense, to be routed from the capacitor pad

Every figure of this datasheet assumes the board of the specification, which
every bench carries.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Element
     - Value
   * - VIN trace
     - 2 mm, 1 nH and 2 mOhm
   * - VOUT force trace
     - 2 mm, 1 nH and 2 mOhm, pin to capacitor pad
   * - VSNS sense trace
     - 2 mm, 1 nH and 2 mOhm, capacitor pad to pin
   * - output capacitor
     - 4 uF with 400 pH ESL and 10 mOhm ESR
   * - reference
     - 0.6 V source with 10 kOhm in series

2.1 Boards the loop tolerates
.............................

The main loop was run with one element of the board changed at a time
(`make review-board`, stb_loop at 0.1, 1, 10 and 25 mA, extracted core, no
mismatch, run E). The table gives the worst phase margin of the four loads.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Board
     - typical
     - slow_cold
     - crossing at 25 mA, typical
   * - specification board (run C)
     - PM_TYP
     - PM_COLD
     - CROSS_TYP
   * - 2.2 uF
     - 62.6 deg
     - 55.8 deg
     - 1.67 MHz
   * - 10 uF
     - not run: the settling start stopped on a timestep too small at
       the VIN trace
     - 90.1 deg
     - 0.44 MHz at slow_cold
   * - ESR 2 mOhm
     - 69.1 deg
     - 64.8 deg
     - 0.95 MHz
   * - ESR 50 mOhm
     - 75.8 deg
     - 66.1 deg
     - 4.2 MHz
   * - ESL 1 nH
     - 82.0 deg
     - 78.7 deg
     - 0.91 MHz
   * - force and sense traces 0.5 mm
     - 80.2 deg
     - 76.4 deg
     - 0.98 MHz
   * - force and sense traces 10 mm
     - 80.2 deg
     - 76.4 deg
     - 0.98 MHz

The loop keeps at least 55.8 degrees on every board that was run, so a
capacitor from 2.2 to 10 uF with 2 to 50 mOhm of ESR and up to 1 nH of ESL,
behind force and sense traces of 0.5 to 10 mm, may be used where phase
margin alone matters. The trace length leaves the margin unchanged because
the force trace is in series with the pass device's high output impedance
and the sense trace carries no current. Supply rejection was not run on
these boards: the cancellation is set for the specification's board, and
the capacitor's resonance sets PSR above 1 MHz.


3 Electrical characteristics
----------------------------

ELECTRICAL

4 Curves
--------

CURVES

5 Layout and schematics
-----------------------

The drawn core holds the summing and feed-forward amplifiers with their
rppd networks, 44,535 um2, DRC clean and LVS matched in run C. Its pairs and
mirrors are common-centroid with dummies, and the networks Rs1 : Rs2 : Rs3
and Rff1 : Rff2 are interleaved so that each ratio shares one centroid. The
plot is made by `make plots` from build/layout/ortrip_core.gds.

.. image:: plots/ortrip_core_layout.png

The five leaf cells are xschem schematics; `make plots` draws each through
xschem's SVG output. The bias generator's sheet is cut into five panels.

.. image:: plots/schematic_ortrip_error_amp.png

.. image:: plots/schematic_ortrip_sum_amp.png

.. image:: plots/schematic_ortrip_ff_amp.png

.. image:: plots/schematic_ortrip_pass.png

.. image:: plots/schematic_ortrip_bias.png

