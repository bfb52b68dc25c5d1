# hogback-multivibrator

hogback is a 100 MHz tunable relaxation oscillator, a hard macro in SKY130 for the PLL of an automotive sensor-interface chip. It is a source-coupled multivibrator: two matched current sources slew one floating timing capacitor Cx, a cross-coupled nfet_01v8_lvt pair switches it, and clamped loads fix the drain swing. The capacitor flips when the ramping source comes within the pair's turn-on step of its gate, so it holds Vflip = Vswing − ΔVgs at each flip and the period is T = 4·Vflip·Cx/I. A replica-clamp reference copies the whole flip (load, clamp, level shifter, an on device and a switching device) and forces its Vflip across a resistor, so I = Vflip/R and the period becomes a multiple of R·Cx. A degenerated differential pair steers extra current into both ends of Cx for tuning, and a 4-bit trim scales every current of the reference.

The core is drawn (`layout/hogback_core.tcl`) and signed off as a drawn block; the other blocks are schematics. The drain swing is held by a loop: the reference sets the level shifters' bias so that the replica's Vflip equals a target that follows neither vdd nor the swing, and the core's shifters share that bias. Several rows are not met yet (see Results and `signoff/pending`).

```
 vtune_p/n ─► hogback_tune ──► xa, xb (sink into the ends of Cx)
                  ▲ vbt               │
 en, trim[3:0] ─► hogback_ref ─ vbn,  │  hogback_core ── outp/outn ─► hogback_buf ─► clk_p, clk_n
                 (flip replica,  vbc ►│  (pair, sources, Cx,             (2 self-biased
                  R, loop, DAC,  vbl ►│   loads, clamps, hold)            complementary amps,
                  start-up)            ◄── en                              inverters) ◄── en, vbn
```

## Results

Figures come from the clean-clone CI run of 2026-12-24 (`.ci/run` on the committed sources, which runs `signoff run` whole on both configurations). Every row that names hogback_core (centre frequency, trim reach, duty, duty over mismatch) and every whole-oscillator bench use the core extracted from its layout; the other blocks are schematics. A figure marked tt is at 1.8 V and 27 °C; slow is ss, 1.62 V, −40 °C with resistors and capacitors high; fast is ff, 1.98 V, 125 °C with them low.

| row | limit | tt | slow | fast | met |
| --- | --- | --- | --- | --- | --- |
| function (clocks toggle rail to rail, complementary) | 1 | 1 | 1 | 1 | yes |
| centre frequency, code 8, zero tuning | 80 to 120 MHz | 87.35 | 72.62 | 105.72 | no (slow) |
| trim reach, nearest code to 100 MHz at 27 °C | ≤ 2% | 1.39 | 0.44 | 1.25 | yes |
| drift, −40 to 125 °C | ±4% | −5.94 | +3.05 | −6.38 | no |
| supply change, 1.62 to 1.98 V | ±2% | 1.98 | 1.32 | 3.83 | no (fast) |
| tuning at +0.3 V | ≥ +25% | +35.0 | +41.6 | +27.5 | yes |
| tuning at −0.3 V | ≤ −25% | −39.0 | −55.2 | −26.4 | yes |
| tuning monotonic | 1 | 1 | 1 | 0 | no (fast) |
| duty | 47 to 53% | 50.57 | 50.60 | 50.04 | yes |
| duty, 20 mismatch samples | 47 to 53% | | 48.39 to 52.46 over all 60 samples | | yes |
| start-up, 1 µs after enable | ≤ 1% | 0.0002 | 0.0017 | 0.0059 | yes |
| supply current | ≤ 2.5 mA | 1.241 | | | yes |
| period jitter estimate (stretch) | ≤ 5 ps | no value | no value | no value | stretch, not measured |
| reference phase margin | ≥ 60° | −69.3 | −69.8 | 21.3 | no (the bench's method no longer applies) |
| reference start-up | 1 | 0 | 0 | 0 | no |
| buffer start-up | 1 | 1 | 1 | 1 | yes |
| model agreement | ≤ 3% | | | | not built |

The project's own rows, from the same run:

| row | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| flip voltage against the reference's Vflip | ±2% | +4.22 | +2.18 | +4.08 |
| the same at ±0.3 V tuning and codes 0 and 15, worst | ±2% | −50.1 | −40.2 | −68.4 |
| drain swing | 0.28 to 0.45 V | 0.381 | 0.405 | 0.339 |
| drain off level against vdd | ±10 mV | −5.4 | −4.4 | −0.2 |
| clamp-gate settling | ≤ 300 ps | 474 | 432 | 625 |
| balanced loop gain, codes 0/8/15, tuning ±0.3 V | ≥ 2 | 2.82 | 2.58 | 1.64 |
| swing loop phase margin | ≥ 60° | 73.6 | 64.3 | 60.4 |
| swing loop start-up (Vflip within 1% 1 µs after enable) | 1 | 1 | 1 | 1 |
| replica swing at 27 °C | 0.28 to 0.45 V | 0.384 | 0.404 | 0.363 |
| voltage across R against the replica's Vflip, −40 to 125 °C | ≤ 2% | 1.97 | 2.15 | 1.96 |
| largest trim step, 16 codes at 27 °C | ≤ 4% | 5.67 | 8.76 | 6.08 |
| frequency spread from mismatch, σ/mean of 20 samples | ≤ 0.02 | 0.029 | 0.032 | 0.029 |
| start-up at −40, 27, 85 and 125 °C, worst | ≤ 1% | | 0.072 (125 °C) | |
| steered fraction of the tuning tail at ±0.3 V, worst | ≥ 0.85 | | | 0.937 / −0.900 |

The rows not met are listed with their reasons in `signoff/pending`. The drawn core's own configuration (`signoff/hogback_core.toml`) ended SIGNOFF PASS in the same run: DRC, LVS and pex clean, core area 10530 µm², and core_duty met at every corner. The extracted core runs 12% slower than its schematic (87.4 against 99.5 MHz at tt), which is why code 8 sits below the trim window's centre.

The last clean-clone CI run (every figure above identical to the run before it) ended SIGNOFF OPEN for hogback and SIGNOFF PASS for hogback_core. It took 39 min 3 s of wall time on 8 cores, over the 25-minute budget that keeps a 2-core machine inside CI's 120-minute limit. Most of it is the 20-sample mismatch runs at three corners, the 16-code trim table and the ±0.9 V tuning staircases.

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
