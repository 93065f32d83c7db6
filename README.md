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
samples that were run. Every run simulates the summing and feed-forward
amplifiers as extracted from the drawn core (capacitance only; signoff
labels the rows "on the schematic" because the bias, error amplifier and
pass device stay schematics). The board of the specification is in every
bench. The runs are:

- (C) `bash .ci/run` on a clean clone of commit 3586083, with nothing but
  the shared folder beside it, an empty HOME and CI=true, on eight cores:
  1926 s (32.1 minutes), signoff/ortrip.toml ending `SIGNOFF PASS` and
  signoff/ortrip_core.toml `SIGNOFF OPEN` (its 'tool:' row), the planted
  faults all caught. Every figure of the table comes from run C. A last
  clean-clone run of commit 5a4f472, after review mends that change no
  figure, ended the same way in 1964 s (32.7 minutes) with every row
  figure equal to run C's.
- (B) `make crossed` at the nine crossed corners, without mismatch, and the
  design-time runs of the start-up and limit (design notes, sections 8 and
  9).
- (D) the design-time runs of the behavioural model and its planted fault
  (design notes, section 11), and (E) `make review-board`, the main loop on
  other boards (datasheet, section 2.1).

The core itself is DRC clean and LVS matched (48 devices, 12 ports),
44,535 um2 in area, with 1027 fF of extracted wiring (run C).

| Row | Limit | Worst | Bench, corner |
|-----|-------|-------|---------------|
| function_typical | at most 2 % | 0.157 % | function, typical |
| function | at most 2 % | 0.194 % | function, slow_cold |
| psr_1mhz | at least 50 dB | 70.3 dB | psr, slow_cold, sample 6 of 8 |
| psr_crosscheck | at most 2 dB | 0.074 dB | psr, slow_cold, sample 5 |
| psr_10mhz (stretch) | at least 40 dB | 31.4 dB, missed | psr, slow_cold, sample 7 |
| regulation (3 sigma) | -2 to 2 % | -0.89 % | regulation, slow_hot, VIN 1.8 V, 16 samples |
| load_step | at most 30 mV | 5.72 mV | load_step, slow_cold |
| iq | at most 500 uA | 307.7 uA | iq, typical |
| pm_loop | at least 45 deg | 76.4 deg | stb_loop, slow_cold |
| pm_sum_amp | at least 45 deg | 56.4 deg | stb_amps, fast_hot |
| pm_ff_amp | at least 45 deg | 57.4 deg | stb_amps, typical |
| startup | at most 200 us | 141.2 us | startup, slow_hot |
| bias_startup | at most 20 us | 6.87 us | bias_startup, slow_cold |
| model_psr | at most 4 dB | 0.117 dB | model, fast_hot (model 76.44 dB, transistors 76.33 dB) |
| pm_core_amps (core) | at least 45 deg | 56.4 deg | stb_amps, fast_hot; open as a 'tool:' row |
| model_psr_own | at least 50 dB | 73.3 dB | model, slow_hot (the model in Icarus) |
| model_psr_own_typical | at least 50 dB | 77.9 dB | model, typical |
| start_input_peak | at most 150 mA | 148.1 mA | startup, slow_cold |
| start_vout_peak | at most 1.224 V | 1.2012 V | startup, fast_hot |
| load_start | at most 200 us | 168.1 us | startup, slow_hot (25 mA at 1.8 V; 159.1 us at 3.3 V) |
| current_limit | 60 to 120 mA | 79.0 to 96.2 mA | startup |
| current_limit_low_vin | at most 120 mA | 80.0 mA | startup, fast_hot |
| short_input_peak | at most 150 mA | 127.5 mA | startup, slow_cold |
| limit_ringing | at most 5 % | 3.94 % | startup, typical |
| bias_window | 5 to 20 uA | 7.0 to 15.2 uA | bias_startup |

Rows from model_psr_own down are the project's own. The model's own row
holds the model's PSR at 1 MHz, fitted from the block runs of the same
corner, to the specification's 50 dB, and its typical run is the row that
the planted fault rs3_units_strapped aims at: it drops to 44.3 dB at
typical (40.0 dB at slow_hot). The stretch row psr_10mhz gates nothing and
is missed at every corner. signoff/pending lists it, the core's row, which
the sign-off tool holds open while the rest of the regulator around the
core is undrawn, the start-up peak and limit ringing that the cold crossed
corners miss (run B: 155.7 mA, 11.4 % and 7.0 %), and the time of a CI
pass, 32.1 minutes against the 30 minutes aimed at.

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
`SIGNOFF PASS` is signed off. At present the regulator's configuration,
signoff/ortrip.toml, ends `SIGNOFF PASS`, and the drawn core's,
signoff/ortrip_core.toml, ends `SIGNOFF OPEN` on its 'tool:' row; the
project's own items of signoff/pending stay open beside them.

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
| layout/ | the Magic script of the drawn core, its EXTBlock step and the layout and schematic plots |
| model/ | the real-number SystemVerilog model, its testbenches and the Tcl that fits it |
| benches/ | one ngspice deck a bench, the board, the bench runner, the measurement scripts and the curves |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | the project's tests, with cases/ and faults/ (planted-fault patches) |
| doc/ | the datasheet, the design review table, the design notes and the plots |
