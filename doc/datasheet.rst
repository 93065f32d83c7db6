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

BOARD_RANGE

3 Electrical characteristics
----------------------------

ELECTRICAL

4 Curves
--------

CURVES

5 Layout and schematics
-----------------------

LAYOUT
