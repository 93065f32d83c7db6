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
start-up, soft-start ramp and current limit. Every block is drawn: the
summing and feed-forward amplifiers with their rppd networks form the drawn
core, and the error amplifier, the pass device and the bias generator are
leaf cells of their own. Each is extracted with its parallel fingers merged
and simulated from that extraction in every figure of section 3. The cell
that places the four and draws the nets between them is not drawn yet.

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
mismatch, run E). Those runs had the bias, error amplifier and pass device
as schematics. With all four leaves drawn the specification board gives
66.9 degrees at slow_cold (run H), and the 2.2 uF board was run again at
slow_cold alone (run K, its stb_loop bench of `make review-board` on
commit 1fe20d4, every leaf extracted, no mismatch). The table gives the
worst phase margin of the four loads.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Board
     - typical
     - slow_cold
     - crossing at 25 mA, typical
   * - specification board (run C)
     - 80.2 deg
     - 76.4 deg
     - 0.98 MHz
   * - 2.2 uF
     - 62.6 deg
     - 55.8 deg; fails the 45 deg margin with every leaf drawn, 42.7 deg
       at 25 mA with the crossing at 1.60 MHz (run K)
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

Only the specification's board is supported. With every leaf drawn the
2.2 uF board falls below the 45 degree margin at slow_cold, and the other
boards were not run again with them drawn, so the table does not give
their margins as drawn. Supply rejection was not run on these boards: the
cancellation is set for the specification's board, and the capacitor's
resonance sets PSR above 1 MHz.


3 Electrical characteristics
----------------------------

Every row of the specification is given below with its limit and its worst
figure over the corners and mismatch samples that were run, from the
clean-clone CI run of commit ba063a7 (run H). "Extracted leaves" means the
whole regulator on transistors with all four leaves (the core, the error
amplifier, the pass device and the bias generator) from their extracted
layouts (capacitance only, parallel fingers merged) and the nets between
them as estimates; "model" means the
real-number model in Icarus, fitted from block runs of the same corner. The corners are
typical (tt, 27 C, VIN 1.8 V), slow_cold (ss, -40 C, 1.8 V), slow_hot (ss,
125 C, 1.8 V) and fast_hot (ff, 125 C, 3.3 V); rows at VIN 1.8 V alone run
fast_hot at 1.8 V.

.. list-table::
   :header-rows: 1
   :widths: 24 26 12 14 16 8

   * - Parameter
     - Conditions
     - Limit
     - Worst
     - Where
     - Source
   * - VOUT error
     - 25 mA, both ends of VIN, typical
     - at most 2 %
     - 0.160 %
     - typical
     - extracted leaves
   * - VOUT error
     - 25 mA, both ends of VIN
     - at most 2 %
     - 0.199 %
     - slow_cold
     - extracted leaves
   * - PSR at 1 MHz
     - 25 mA, VIN 1.8 V, 20 mV sine, transient, 8 mismatch samples
     - at least 50 dB
     - 58.3 dB
     - slow_cold, sample 6
     - extracted leaves
   * - PSR crosscheck
     - transient against .ac at 1 MHz
     - at most 2 dB
     - 0.059 dB
     - fast_hot, sample 3
     - extracted leaves
   * - PSR at 10 MHz (stretch)
     - as PSR at 1 MHz
     - at least 40 dB
     - 30.0 dB, missed
     - slow_cold, sample 8
     - extracted leaves
   * - regulation
     - VIN 1.8 to 3.3 V, 0.1 to 25 mA, untrimmed, 3 sigma of 16 samples
     - -2 to 2 %
     - 1.18 %
     - fast_hot, VIN 1.8 V
     - extracted leaves
   * - load step
     - 0.1 to 25 mA and back, 10 ns edges
     - at most 30 mV
     - 5.79 mV
     - slow_hot
     - extracted leaves
   * - quiescent current
     - no load, VIN 1.8 V
     - at most 500 uA
     - 306.0 uA
     - typical
     - extracted leaves
   * - phase margin, main loop
     - 0.1, 1, 10 and 25 mA
     - at least 45 deg
     - 66.9 deg
     - slow_cold
     - extracted leaves
   * - phase margin, summing amplifier
     - in its feedback, 0.1 and 25 mA
     - at least 45 deg
     - 62.5 deg
     - fast_hot
     - extracted leaves
   * - phase margin, feed-forward amplifier
     - in its feedback, 0.1 and 25 mA
     - at least 45 deg
     - 58.3 deg
     - typical
     - extracted leaves
   * - start-up
     - 10 us VIN ramp, 0.1 mA, bias included, both ends of VIN
     - at most 200 us
     - 150.7 us
     - slow_hot
     - extracted leaves
   * - bias start-up
     - 10 us VIN ramp, within 5 %
     - at most 20 us
     - 7.38 us
     - slow_cold
     - extracted leaves
   * - model against transistors
     - PSR at 1 MHz, 25 mA, VIN 1.8 V
     - at most 4 dB
     - 0.105 dB
     - slow_cold
     - model and extracted leaves
   * - model PSR at 1 MHz (own row)
     - 25 mA, VIN 1.8 V, 20 mV sine
     - at least 50 dB
     - 61.9 dB
     - slow_cold
     - model
   * - model PSR at 1 MHz at typical (own row)
     - 25 mA, VIN 1.8 V, 20 mV sine
     - at least 50 dB
     - 66.5 dB
     - typical
     - model
   * - start-up peak VIN current (own row)
     - 10 us and 1 us ramps, 25 mA start, dip recovery
     - at most 150 mA
     - 147.6 mA
     - slow_cold
     - extracted leaves
   * - start-up peak VOUT (own row)
     - every start and the dip recovery
     - at most 1.224 V
     - 1.2012 V
     - fast_hot
     - extracted leaves
   * - start into 25 mA (own row)
     - 10 us ramp, slower of 1.8 and 3.3 V
     - at most 200 us
     - 185.0 us
     - slow_hot
     - extracted leaves
   * - current limit (own row)
     - VOUT shorted by 0.1 Ohm, VIN 3.3 V
     - 60 to 120 mA
     - 78.7 to 96.1 mA
     - slow_hot, fast_hot
     - extracted leaves
   * - current limit at low VIN (own row)
     - VOUT shorted by 0.1 Ohm, VIN 1.8 V
     - at most 120 mA
     - 53.9 to 81.3 mA
     - slow_hot, fast_hot
     - extracted leaves
   * - start into a short (own row)
     - peak VIN current, either supply
     - at most 150 mA
     - 128.8 mA
     - slow_cold
     - extracted leaves
   * - short landing on the output (own row)
     - 0.1 Ohm at the VOUT pin at 25 mA, peak VIN current, either supply
     - at most 150 mA
     - 521.3 mA, missed
     - slow_cold
     - extracted leaves
   * - limit ringing (own row)
     - fall of the shorted current below its settled value
     - at most 5 %
     - 0.075 %
     - slow_cold
     - extracted leaves
   * - bias window (own row)
     - summing amplifier bias after start-up
     - 5 to 20 uA
     - 6.95 to 15.1 uA
     - slow_cold, fast_hot
     - extracted leaves

The rows of the project's own are held to the limits in the table, which
come from the design review rather than the specification. The stretch row
gates nothing. The short landing on a regulating output is missed at every
corner (350.0 to 521.3 mA at VIN 3.3 V, held at the limit 1.6 to 3.9 us
after the landing; 110.7 to 160.1 mA at 1.8 V) and stands open. At the nine
crossings of the specification's ranges, run with the bias, error amplifier
and pass device as schematics (design notes 9, no mismatch), the start-up
peak reached 155.7 mA and the limit ringing 11.4 %, above their own rows;
those stand open.

The model's PSR at 1 MHz against the transistors' at each corner is given
below (run H, model bench).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - model
     - extracted leaves
     - difference
   * - typical
     - 66.50 dB
     - 66.56 dB
     - 0.058 dB
   * - slow_cold
     - 61.88 dB
     - 61.98 dB
     - 0.105 dB
   * - slow_hot
     - 64.30 dB
     - 64.31 dB
     - 0.009 dB
   * - fast_hot, VIN 1.8 V
     - 68.42 dB
     - 68.37 dB
     - 0.044 dB

3.1 Behavioural model
.....................

model/ortrip.sv is a real-number SystemVerilog model (module ortrip) with
the ports below. It runs in Icarus and passes Verilator's lint.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Type
     - Meaning
   * - vin
     - input real
     - VIN pin, V
   * - vref
     - input real
     - VREF pin, V
   * - iload
     - input real
     - load current out of VOUT, A
   * - temp
     - input real
     - temperature, C
   * - vout
     - output real
     - VOUT pin, V

Its parameters are read from the file named by its PARAMS parameter, which
the model bench writes at each corner from the extracted leaves' block runs
(ortrip_model.params in the bench's run folder). The model is the regulated
level of 2 x VREF plus the untrimmed offset, the line and load tables of DC
sweeps and a temperature slope, plus the small-signal response
(Pv + Pg (Af As + D)) / (1 + T) to VIN and Zo / (1 + T) to the load, each
block a product of first- and second-order sections fitted to its .ac
response from 10 kHz to 30 MHz. It steps every STEP ns (1 by default) by the
bilinear transform. Start-up, the current limit and large-signal dropout are
not modelled.


4 Curves
--------

The curves below were drawn by `make plots` from the records of run H. The
PSR curves are the model's, run in Icarus at 15 frequencies from each
corner's fitted parameters, with the feed-forward amplifier working and with
it held still (Af = 0); the dotted curve is the transistors' .ac PSR of the
same run at typical, so the reader sees where the model holds.

.. image:: plots/psr.png

The load step at every corner:

.. image:: plots/load_step.png

Start-up on a 10 us VIN ramp at both ends of VIN:

.. image:: plots/startup.png

The main loop's return ratio at four loads, typical:

.. image:: plots/loop_gain.png

.. image:: plots/loop_phase.png

The VIN current into a shorted output at both ends of VIN:

.. image:: plots/current_limit.png


5 Layout and schematics
-----------------------

The four leaves are drawn by Magic scripts with the kit's device
generators and are DRC clean and LVS matched (run H). The table lists their
areas.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Area
     - Matching and placement
   * - ortrip_core
     - 44,535 um2
     - pairs and mirrors common-centroid with dummies; Rs1 : Rs2 : Rs3 and
       Rff1 : Rff2 interleaved so that each ratio shares one centroid
   * - ortrip_pass
     - 16,862 um2
     - 440 fingers of 10 um in 7 rows under one n-well and ring, the sense
       finger at the centre; TopMetal1 teeth to 17 um VIN and VOUT buses,
       sized for 120 mA at 125 C
   * - ortrip_error_amp
     - 20,215 um2
     - input pair common-centroid in two rows with dummies in its own well;
       every resistor from one 1 um by 73.8 um unit, 38 units interdigitated
       with a dummy at each end; FB, VREFG and VE between VSS lines
   * - ortrip_bias
     - 29,655 um2
     - mirror and comparator pairs side by side; VGP over the VIN wells; FB
       and VREF at the bottom of the channel beside VSS

The plots are made by `make plots` from the GDS files of `make layout`.

.. image:: plots/ortrip_core_layout.png

.. image:: plots/ortrip_pass_layout.png

.. image:: plots/ortrip_error_amp_layout.png

.. image:: plots/ortrip_bias_layout.png

The five leaf cells are xschem schematics; `make plots` draws each through
xschem's SVG output. The bias generator's sheet is cut into five panels.

.. image:: plots/schematic_ortrip_error_amp.png

.. image:: plots/schematic_ortrip_sum_amp.png

.. image:: plots/schematic_ortrip_ff_amp.png

.. image:: plots/schematic_ortrip_pass.png

.. image:: plots/schematic_ortrip_bias.png

