# Ortrip

Ortrip is a 1.2 V, 25 mA low-dropout regulator hard macro for the PLL and
converter domains of a power-management chip on IHP SG13G2. It uses
feed-forward ripple cancellation (FFRC): a feed-forward amplifier makes a
scaled, inverted copy of the VIN ripple, and a summing amplifier adds it to
the error amplifier's output, so the pass gate moves with the pass source and
the pass current stays still. Every device is sg13_hv, because VIN runs from
1.8 to 3.3 V. VOUT drives an off-chip 4 uF capacitor through a 2 mm trace and
is sensed at the capacitor by a Kelvin line (VSNS). The main figure is supply
rejection at 1 MHz, where a buck converter's ripple lands.

## 1 Block diagram

The signal path is shown below. VE is the error amplifier output, VFF the
feed-forward output and VG the pass gate.

```
 VIN ─────┬──────────────────────────────────────────────┬──────────┐
          │ Rff1 ‖ (Rz + Cff1)                             │       ┌──┴──┐
 VSNS ──► + FA ── VFF ── Rs3 ──► − SA ── VG ───────────────┴──────►│ MP  ├── VOUT ── 2 mm ──┬── 4 uF
          − (Rff2 from VFF)      − (Rs1 from VG, Rs2 to VSS)       └─────┘                  │
 FB ────► + EA ── VE ──────────► +                                                         │
 VREF, ramp ► −  (R_E to VCM)                                    VSNS ◄──── 2 mm ──────────┘
 VSNS ── Rf1 ── FB ── Rf2 ── VSS        VSNS ── VCM divider ── VSS
 BG: beta-multiplier bias, start-up, gate keeper and soft-start ramp for all three amplifiers
```

## 2 Ports

The macro has five pins.

| Pin  | Description |
|------|-------------|
| VIN  | supply, 1.8 to 3.3 V |
| VSS  | ground |
| VREF | 0.6 V reference, from a bench source through 10 kOhm |
| VOUT | regulated output (force), 0.1 to 25 mA |
| VSNS | Kelvin sense from the capacitor |

## 3 Results

The table gives the worst figure of each row over the corners and mismatch
samples that were run. Every leaf is drawn (the summing and feed-forward
amplifiers in the core, the error amplifier, the pass device and the bias
generator), and every run simulates the whole regulator from the leaves'
extracted layouts (capacitance only, parallel fingers merged). Only the
nets between the leaves are still estimates, because the macro cell that
draws them is not drawn yet. The board of the specification is in every
bench. The runs are:

- (H) `bash .ci/run` on a clean clone of commit ba063a7, with nothing but
  the shared folder beside it, an empty HOME and CI=true, on eight cores:
  exit 0 in 25.6 minutes and 148 CPU minutes, signoff/ortrip.toml and
  signoff/ortrip_macro.toml ending `SIGNOFF OPEN` on their open rows, the
  four leaf configurations `SIGNOFF PASS`, every planted fault caught.
  Every figure of the table comes from run H. The same check on a clean
  clone of commit 0b5dde3, which changes documents only, ended the same way
  in 29.4 minutes and 171 CPU minutes with the same figures to four digits.
- (F) the design-time runs of the drawn leaves (design notes, section 14):
  the merge, the settling start, the supply rejection lost and won back in
  drawing, the short landing and its three attempts, and the bench times.
- (B), (D) and (E) as in the datasheet: the crossed corners, the model's
  design-time runs and the boards, all run with the leaves as schematics.

The four leaves are DRC clean and LVS matched in every configuration of
run H; their areas are 44,535 um2 (core), 16,862 um2 (pass device),
20,215 um2 (error amplifier) and 29,655 um2 (bias generator).

| Row | Limit | Worst | Bench, corner |
|-----|-------|-------|---------------|
| function_typical | at most 2 % | 0.160 % | function, typical |
| function | at most 2 % | 0.199 % | function, slow_cold |
| psr_1mhz | at least 50 dB | 58.3 dB | psr, slow_cold, sample 6 of 8 |
| psr_crosscheck | at most 2 dB | 0.059 dB | psr, fast_hot, sample 3 |
| psr_10mhz (stretch) | at least 40 dB | 30.0 dB, missed | psr, slow_cold, sample 8 |
| regulation (3 sigma) | -2 to 2 % | 1.18 % | regulation, fast_hot, VIN 1.8 V, 16 samples |
| load_step | at most 30 mV | 5.79 mV | load_step, slow_hot |
| iq | at most 500 uA | 306.0 uA | iq, typical |
| pm_loop | at least 45 deg | 66.9 deg | stb_loop, slow_cold |
| pm_sum_amp | at least 45 deg | 62.5 deg | stb_amps, fast_hot |
| pm_ff_amp | at least 45 deg | 58.3 deg | stb_amps, typical |
| startup | at most 200 us | 150.7 us | startup, slow_hot |
| bias_startup | at most 20 us | 7.38 us | bias_startup, slow_cold |
| model_psr | at most 4 dB | 0.105 dB | model, slow_cold (model 61.88 dB, transistors 61.98 dB) |
| pm_core_amps (ortrip_core) | at least 45 deg | 58.3 deg | stb_amps, typical |
| pm_loop (ortrip_error_amp) | at least 45 deg | 66.9 deg | stb_loop, slow_cold |
| load_step (ortrip_pass) | at most 30 mV | 5.79 mV | load_step, slow_hot |
| bias_startup (ortrip_bias) | at most 20 us | 7.38 us | bias_startup, slow_cold |
| psr_1mhz (ortrip_macro) | at least 50 dB | 72.3 dB on the schematic | psr, slow_cold, no mismatch; open until the macro is drawn |
| model_psr_own | at least 50 dB | 61.9 dB | model, slow_cold (the model in Icarus) |
| model_psr_own_typical | at least 50 dB | 66.5 dB | model, typical |
| start_input_peak | at most 150 mA | 147.6 mA | startup, slow_cold |
| start_vout_peak | at most 1.224 V | 1.2012 V | startup, fast_hot |
| load_start | at most 200 us | 185.0 us | startup, slow_hot |
| current_limit | 60 to 120 mA | 78.7 to 96.1 mA | startup (88.2 mA at typical) |
| current_limit_low_vin | at most 120 mA | 81.3 mA | startup, fast_hot (53.9 mA at slow_hot) |
| short_input_peak | at most 150 mA | 128.8 mA | startup, slow_cold |
| short_on_peak | at most 150 mA | 521.3 mA, missed | startup, slow_cold (350.0 to 521.3 mA at 3.3 V, 110.7 to 160.1 mA at 1.8 V) |
| limit_ringing | at most 5 % | 0.075 % | startup, slow_cold |
| bias_window | 5 to 20 uA | 6.95 to 15.1 uA | bias_startup |

Rows from model_psr_own down are the project's own. The model's own row
holds the model's PSR at 1 MHz, fitted from the block runs of the same
corner, to the specification's 50 dB, and its typical run is the row that
the planted fault rs3_units_strapped aims at. short_on_peak, a 0.1 Ohm
short landing on the VOUT pin while the regulator carries 25 mA, is missed
at every corner: the current peaks within 0.2 us, before the limit can act,
and three attempts on the limit's speed did not bring it near 150 mA
(design notes 14.6). The stretch row psr_10mhz gates nothing and is missed
at every corner. signoff/pending lists both, the macro's row and layout,
and the start-up peak and limit ringing that the cold crossed corners
missed with the schematic leaves (run B).

Drawing the leaves cost supply rejection: PSR at 1 MHz was 70.3 to 77.8 dB
over the corners with the bias, error amplifier and pass device as
schematics, and is 58.3 to 69.5 dB over the corners and mismatch samples of run H with them drawn, after the bias channel was
reordered to keep VIN-borne tracks away from FB and VREF (design notes
14.3).

The datasheet, doc/datasheet.rst, gives the electrical characteristics with
the source of each figure, the port from the reference design, the boards
the loop tolerates and the main curves.

## 4 Use

The main job netlists the leaf cells and runs the function and PSR benches
at the typical corner, printed as a table:

    make sim

The test command builds everything from source, runs the project's tests,
prints the open list and runs sign-off on every configuration in signoff/:

    make check

After it, `make plots` draws the datasheet's curves from the records of that
sign-off run (the PSR curves from the model in Icarus, a few minutes) and the
schematics and layout. `make model` lints the model in Verilator and runs
its self-checking testbench in Icarus.

## 5 Sign-off

`signoff` is a tool this project needs: it runs the benches over corners and
mismatch and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` is signed off. Each drawn leaf has a configuration of its
own (ortrip_core, ortrip_error_amp, ortrip_pass and ortrip_bias), which
checks all four leaves for DRC and LVS and holds one locked row on its
leaf; the four end `SIGNOFF PASS` in run H. The regulator's configuration,
signoff/ortrip.toml, ends `SIGNOFF OPEN` on the project's own row
short_on_peak, and the macro's, signoff/ortrip_macro.toml, ends
`SIGNOFF OPEN` because the macro cell is not drawn yet; the project's own
items of signoff/pending stay open beside them.

## 6 Requirements

The build runs on the chip machine image, which carries ngspice 45, xschem,
Magic, KLayout, netgen, Icarus Verilog, Verilator, signoff and the IHP
SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). The Debian packages tcl,
make, patch and git are installed by `.ci/run`. `make plots` also needs
rsvg-convert (Debian's librsvg2-bin).

## 7 Files

| Folder | Contents |
|--------|----------|
| xschem/ | the five leaf cells, one .sch and .sym each |
| spice/ | ortrip_core (summing and feed-forward amplifiers), ortrip_open and ortrip |
| layout/ | the Magic script of each drawn leaf, the drawing primitives they share, the merged extraction, the EXTBlock step and the layout and schematic plots |
| model/ | the real-number SystemVerilog model, its testbenches and the Tcl that fits it |
| benches/ | one ngspice deck a bench, the board, the bench runner, the measurement scripts and the curves |
| signoff/ | the six configurations, the locked limits and the pending list |
| tests/ | the project's tests, with cases/ and faults/ (planted-fault patches) |
| doc/ | the datasheet, the design review table, the design notes and the plots |
