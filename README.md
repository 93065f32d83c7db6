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
samples that the row names. Every figure comes from one
`signoff run signoff/ortrip.toml` (and `signoff/ortrip_core.toml` for the
core's row) on @COMMIT@, with the board of the specification in every bench.
The summing and feed-forward amplifiers are simulated as extracted from the
drawn core (capacitance only, rows marked "extracted"); the bias, error
amplifier and pass device are schematics. Rows below the line are the
project's own start-up and limit rows.

| Row | Limit | Worst | Bench, corner |
|-----|-------|-------|---------------|
@TABLE@

The stretch row psr_10mhz gates nothing and is missed at every corner.
signoff/pending lists it, the model and the datasheet, which are not built
yet, and the core's row, which the sign-off tool holds open while the rest of
the regulator around the core is undrawn.

## 4 Use

The main job netlists the leaf cells and runs the function and PSR benches
at the typical corner, printed as a table:

    make sim

The test command builds everything from source, runs the project's tests,
prints the open list and runs sign-off on every configuration in signoff/:

    make check

## 5 Sign-off

`signoff` is a tool this project needs: it runs the benches over corners and
mismatch and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` is signed off. At present the run ends `SIGNOFF OPEN`, with
the items of signoff/pending open.

## 6 Requirements

The build runs on the chip machine image, which carries ngspice 45, xschem,
Magic, KLayout, netgen, signoff and the IHP SG13G2 kit under `$PDK_ROOT`
(default /opt/pdk). The
Debian packages tcl, make, patch and git are installed by `.ci/run`.

## 7 Files

| Folder | Contents |
|--------|----------|
| xschem/ | the five leaf cells, one .sch and .sym each |
| spice/ | ortrip_core (summing and feed-forward amplifiers), ortrip_open and ortrip |
| layout/ | the Magic script of the drawn core, its EXTBlock step and its plot |
| benches/ | one ngspice deck a bench, the board, the bench runner and the measurement scripts |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | the project's tests, with cases/ and faults/ (planted-fault patches) |
| doc/ | the design review table, the design notes and the layout plot |
