# hogback-multivibrator

hogback is a 100 MHz tunable relaxation oscillator, a hard macro in SKY130 for the PLL of an automotive sensor-interface chip. It is a source-coupled multivibrator: two matched current sources slew one floating timing capacitor Cx, a cross-coupled nfet_01v8_lvt pair switches it, and clamped loads fix the drain swing. The capacitor flips when the ramping source comes within the pair's turn-on step of its gate, so it holds Vflip = Vswing − ΔVgs at each flip and the period is T = 4·Vflip·Cx/I. A replica-clamp reference copies the whole flip (load, clamp, level shifter, an on device and a switching device) and forces its Vflip across a resistor, so I = Vflip/R and the period becomes a multiple of R·Cx. A degenerated differential pair steers extra current into both ends of Cx for tuning, and a 4-bit trim scales every current of the reference.

Every block is still a schematic. This is the first whole circuit on transistors: it runs at typical, every row of the specification has a bench that runs at all three corners, and many rows are not met yet (see Results and `signoff/pending`).

```
 vtune_p/n ─► hogback_tune ──► xa, xb (sink into the ends of Cx)
                  ▲ vbt               │
 en, trim[3:0] ─► hogback_ref ─ vbn,  │  hogback_core ── outp/outn ─► hogback_buf ─► clk_p, clk_n
                 (flip replica,  vbc ►│  (pair, sources, Cx,             (2 self-biased
                  R, loop, DAC,  vbl ►│   loads, clamps, hold)            complementary amps,
                  start-up)            ◄── en                              inverters) ◄── en, vbl
```

## Results

Figures come from the schematic (no layout exists yet), from the clean-clone CI run of 2026-12-24 (`.ci/run`, which runs `signoff run signoff/hogback.toml` whole on the committed sources). A figure marked tt is at 1.8 V and 27 °C; slow is ss, 1.62 V, −40 °C with resistors and capacitors high; fast is ff, 1.98 V, 125 °C with them low.

| row | limit | tt | slow | fast | met |
| --- | --- | --- | --- | --- | --- |
| function (clocks toggle rail to rail, complementary) | 1 | 1 | 1 | 1 | yes |
| centre frequency, code 8, zero tuning | 80 to 120 MHz | 100.35 | 82.96 | 159.22 | no (fast) |
| trim reach, nearest code to 100 MHz at 27 °C | ≤ 2% | 0.36 | 0.73 | 0.85 | yes |
| drift, −40 to 125 °C | ±4% | −37.4 | −34.7 | −28.4 | no |
| supply change, 1.62 to 1.98 V | ±2% | 1.61 | 1.76 | 28.6 | no (fast) |
| tuning at +0.3 V | ≥ +25% | +25.8 | +26.3 | none | no (fast) |
| tuning at −0.3 V | ≤ −25% | −31.7 | −30.6 | none | no (fast) |
| tuning monotonic | 1 | 1 | 1 | none | no (fast) |
| duty | 47 to 53% | 50.38 | 49.84 | 46.73 | no (fast) |
| duty, 20 mismatch samples | 47 to 53% | 50.33 to 51.10 | 48.93 to 50.53 | 42.82 to 48.41 | no (fast) |
| start-up, 1 µs after enable | ≤ 1% | 0.0002 | 0.0022 | 0.0006 | yes |
| supply current | ≤ 2.5 mA | 1.062 | | | yes |
| period jitter estimate (stretch) | ≤ 5 ps | 28.4 | 20.1 | 60.6 | no |
| reference phase margin | ≥ 60° | 70.3 | 59.3 | 17.3 | no |
| reference start-up | 1 | 1 | 1 | 1 | yes |
| buffer start-up | 1 | 1 | 1 | 1 | yes |
| model agreement | ≤ 3% | | | | not built |

"none" means the tuning staircase stops oscillating at −0.2 V at the fast corner, so no figure was measured. The drift at tt is worst at 85 °C (100.4 MHz at 27 °C, 62.9 MHz at 85 °C, 108.2 MHz at 125 °C). The fast corner and the drift fail because the clamp's swing falls with temperature faster than the replica's, until at fast the flip voltage is only 35 mV (see `doc/design_notes.md`).

The review's own rows, from the same run:

| row | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| flip voltage against the reference's Vflip | ±2% | −13.6 | −13.5 | −812 |
| drain swing | 0.28 to 0.45 V | 0.354 | 0.457 | 0.199 |
| drain off level against vdd | ±10 mV | −3.6 | −3.1 | −8.0 |
| clamp-gate settling | ≤ 300 ps | 1706 | 1636 | 1203 |
| balanced loop gain, codes 0/8/15, tuning ±0.3 V | ≥ 2 | 2.84 | 3.22 | 0.68 |
| tuning at 0.85 V common mode, +/−0.3 V | ±25% | +25.9 / −31.8 | +26.0 / −32.7 | none |
| tuning at 1.05 V common mode, +/−0.3 V | ±25% | +25.8 / −31.7 | +26.4 / −30.2 | none |
| steered fraction of the tuning tail at ±0.3 V | ≥ 0.64 | 0.788 / −0.777 | 0.777 / −0.768 | 0.779 / −0.766 |
| tuning tail and pair headroom (Vds − Vdsat) | ≥ 0 mV | 101 / 198 | 60 / 92 | 143 / 288 |
| start-up after a 20 ns enable pulse | ≤ 1% | 0.0017 | 0.0001 | 0.0007 |
| start with en tied to a slowly ramped vdd | 1 | 1 | 1 | 1 |
| clk_p / clk_n with en low | ≤ 0.16 / ≥ 1.46 V | 0.000 / 1.80 | 0.000 / 1.62 | 0.000 / 1.98 |
| supply current with en low | ≤ 1 µA | 0.002 | | |
| the buffer's own duty | 49 to 51% | 50.10 | 49.71 | 50.00 |
| replica swing at 27 °C | 0.28 to 0.45 V | 0.370 | 0.374 | 0.365 |
| error of the voltage across R against the replica's Vflip, −40 to 125 °C, reference alone | ≤ 2% | 5852 | 2063 | 2967 |

One whole-oscillator run at tt (the `vco` bench, 980 ns with a 20 ps maximum step) took 28.5 CPU seconds, timed by rerunning that CI run's vco deck at tt with ngspice alone. The whole CI run on a clean clone took 10 min 27 s of wall time on 8 cores (78 CPU minutes), of which the sign-off's spec check was 612 s; it ended SIGNOFF OPEN.

## Using it

| port | direction | description |
| --- | --- | --- |
| vdd, vss | supply | 1.62 to 1.98 V |
| en | in | high runs the oscillator; low stops it with no dc path and holds clk_p low and clk_n high |
| vtune_p, vtune_n | in | differential tuning, common mode 0.85 to 1.05 V; a positive difference raises the frequency |
| trim0 to trim3 | in | static binary trim code; code 8 (trim3 high) is mid trim, higher codes run faster |
| clk_p, clk_n | out | complementary rail-to-rail clocks, each loaded by one sky130_fd_sc_hd__inv_4 |

The blocks are `spice/hogback_core.spice`, `hogback_tune.spice`, `hogback_ref.spice` and `hogback_buf.spice`; `spice/hogback_vco.spice` only wires them. The benches in `benches/` are plain ngspice decks, and `benches/measure.py` and `benches/coremeas.py` measure their waveforms.

## Checking it

The project needs the `signoff` command, which runs the benches at the three corners and holds every figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in `signoff/pending`; that list also names the parts not built yet.

- `make sim` runs the whole oscillator once at typical and prints its frequency, duty and supply current.
- `make test` runs the tests of the measurement code, draws the core, then runs `signoff run` whole on `signoff/hogback.toml` and on `signoff/hogback_core.toml`, prints `signoff/pending`, and fails unless both verdicts are SIGNOFF PASS or SIGNOFF OPEN.
- `.ci/run` installs what the checks use and runs `make test`.

The design review's cases and the benches that cover them are in `doc/design_review.rst`, and the failures met while designing are in `doc/design_notes.md`.
