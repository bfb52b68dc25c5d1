# hogback-multivibrator

hogback is a 100 MHz tunable relaxation oscillator, a hard macro in SKY130 for the PLL of an automotive sensor-interface chip. It is a source-coupled multivibrator: two matched current sources slew one floating timing capacitor Cx, a cross-coupled nfet_01v8_lvt pair switches it, and clamped loads fix the drain swing. The capacitor flips when the ramping source comes within the pair's turn-on step of its gate, so it holds Vflip = Vswing − ΔVgs at each flip and the period is T = 4·Vflip·Cx/I. A replica-clamp reference copies the whole flip (load, clamp, level shifter, an on device and a switching device) and forces its Vflip across a resistor, so I = Vflip/R and the period becomes a multiple of R·Cx. A degenerated differential pair steers extra current into both ends of Cx for tuning, and a 4-bit trim scales every current of the reference.

The core is drawn (`layout/hogback_core.tcl`) and signed off as a drawn block; the other blocks are schematics. The drain swing is held by a loop: the reference sets its master current against a target that follows neither vdd nor the swing, a second loop sets the level shifters' bias so that the replica's Vflip equals the master's drop across R, and the core's shifters share that bias. Neither loop runs inside the other. A real-number SystemVerilog model (`model/hogback_vco.sv`) gives the frequency from the tuning voltage, supply, temperature and trim code, with its parameters fitted at each corner to block benches that CI runs, and it carries the records too long for CI. The datasheet is `doc/datasheet.md`. Several rows are not met yet (see Results and `signoff/pending`).

```
 vtune_p/n ─► hogback_tune ──► xa, xb (sink into the ends of Cx)
                  ▲ vbt               │
 en, trim[3:0] ─► hogback_ref ─ vbn,  │  hogback_core ── outp/outn ─► hogback_buf ─► clk_p, clk_n
                 (flip replica,  vbc ►│  (pair, sources, Cx,             (2 self-biased
                  R, loop, DAC,  vbl ►│   loads, clamps, hold)            complementary amps,
                  start-up)            ◄── en                              inverters) ◄── en, vbn
```

## Results

Figures come from `signoff sim` runs of the sources of commit 51e56e8, the first with the trip-current cell's own start-up (see below): each bench that `signoff run` runs in CI, one bench at one corner per run, with the fixed seeds of the configuration. Every row that names hogback_core (centre frequency, trim reach, duty, duty over mismatch) and every whole-oscillator bench use the core extracted from its layout with the project's own extraction (see Core layout below); the other blocks are schematics. A figure marked tt is at 1.8 V and 27 °C; slow is ss, 1.62 V, −40 °C with resistors and capacitors high; fast is ff, 1.98 V, 125 °C with them low.

| row | limit | tt | slow | fast | met |
| --- | --- | --- | --- | --- | --- |
| function (clocks toggle rail to rail, complementary) | 1 | 1 | 1 | 1 | yes |
| centre frequency, code 8, zero tuning | 80 to 120 MHz | 96.98 | 81.00 | 118.50 | at the sign-off corners only |
| trim reach, nearest code to 100 MHz at 27 °C | ≤ 2% | 0.67 | 0.91 | 0.40 | yes |
| drift, −40 to 125 °C | ±4% | −5.29 | −5.11 | −5.61 | no |
| supply change, 1.62 to 1.98 V | ±2% | 0.86 | 0.57 | 1.00 | yes |
| tuning at +0.3 V | ≥ +25% | +36.7 | +41.0 | +31.2 | yes |
| tuning at −0.3 V | ≤ −25% | −39.0 | −46.6 | −31.0 | yes |
| tuning monotonic | 1 | 1 | 1 | 1 | yes |
| duty | 47 to 53% | 50.52 | 50.20 | 50.14 | yes |
| duty, 20 mismatch samples at each corner | 47 to 53% | 50.49 to 52.42 | 48.61 to 52.70 | 48.46 to 51.99 | yes |
| start-up, 1 µs after enable | ≤ 1% | 0.0029 | 0.0008 | 0.0073 | yes |
| supply current | ≤ 2.5 mA | 1.243 | | | yes |
| period jitter estimate from .noise (stretch) | ≤ 5 ps | 21.5 | 21.4 | 22.8 | stretch, not met |
| reference loop phase margin, swing loop running, worst of codes 0, 8 and 15 | ≥ 60° | 79.3 | 78.1 | 83.1 | yes |
| reference start-up | 1 | 1 | 1 | 1 | yes |
| buffer start-up | 1 | 1 | 1 | 1 | yes |
| model agreement, largest error over the tuning sweep | ≤ 3% | 1.20 | 1.15 | 1.80 | yes |

Over the temperature range the centre-frequency row is missed at the slow process above about 5 °C and at the fast process below about 105 °C. The drift bench gives 79.30 MHz (slow) and 125.66 MHz (fast) at 27 °C.

The drift at each temperature, from 27 °C (drift bench, the same runs):

| corner | −40 °C | 0 °C | 27 °C | 85 °C | 125 °C |
| --- | --- | --- | --- | --- | --- |
| tt | +2.00% | +1.05% | 97.02 MHz | −2.95% | −5.29% |
| slow | +2.15% | +1.06% | 79.30 MHz | −2.89% | −5.11% |
| fast | +1.92% | +1.05% | 125.66 MHz | −3.13% | −5.61% |

The project's own rows, from the same runs:

| row | limit | tt | slow | fast |
| --- | --- | --- | --- | --- |
| supply change at −40 °C, at the corner's process | ±2% | 0.46 | 0.57 | 0.38 |
| supply change at 125 °C, at the corner's process | ±2% | 1.11 | 1.21 | 1.00 |
| flip voltage against the reference's Vflip | ±2% | +1.82 | +1.23 | −0.61 |
| the same at ±0.3 V tuning and codes 0 and 15, worst | ±2% | −51.6 | −42.6 | −66.3 |
| drain swing | 0.28 to 0.45 V | 0.367 | 0.380 | 0.344 |
| drain off level against vdd | ±10 mV | −5.6 | −3.7 | −0.4 |
| clamp-gate settling | ≤ 300 ps | 396 | 347 | 507 |
| balanced loop gain, codes 0/8/15, tuning ±0.3 V | ≥ 2 | 2.56 | 2.78 | 1.74 |
| swing loop phase margin, voltage and current injection, reference loop running, worst of codes 0, 8 and 15 | ≥ 60° | 108.0 | 93.6 | 95.9 |
| swing loop start-up (Vflip within 1% 1 µs after enable) | 1 | 1 | 1 | 1 |
| master current 1 µs after the trip-current cell's gate is released from vss, rest at its operating point | ≤ 1% | 0.00003 | 0.0002 | 0.00003 |
| frequency 1 µs after a 0.5 ns pulse into the inverter that drives en, 1.62 V, −40 °C (tt and slow only) | ≤ 1% | 0.017 | 0.0033 | |
| replica swing at 27 °C | 0.28 to 0.45 V | 0.377 | 0.391 | 0.361 |
| voltage across R against the replica's Vflip, −40 to 125 °C | ≤ 2% | 0.50 | 0.48 | 0.63 |
| largest trim step, 16 codes at 27 °C | ≤ 4% | 3.93 | 3.96 | 3.95 |
| frequency spread from mismatch, σ/mean of 20 samples | ≤ 0.02 | 0.032 | 0.035 | 0.031 |
| start-up at −40, 27, 85 and 125 °C, worst | ≤ 1% | 0.015 (125 °C) | 0.0064 (125 °C) | 0.013 (27 °C) |
| tuning monotonic from −0.9 to +0.9 V, common mode 0.85 and 1.05 V | 1 | 1 | 1 | 1 |
| steered fraction of the tuning tail at ±0.3 V, worst | ≥ 0.85 | 1.050 / −0.967 | 1.009 / −0.935 | 1.059 / −0.943 |
| tuning tail headroom, worst | ≥ 0 mV | 42.8 | 11.9 | 70.6 |

The rows not met are listed with their reasons in `signoff/pending`, and the attempts made on each are in `doc/design_notes.md`. Both planted faults of the circuits are caught in the clean-clone CI run of e5bf64a: the reference without its start-up leg fails reference_startup, and the trim bus wired in reverse bit order fails model_agreement. The drawn core's own configuration (`signoff/hogback_core.toml`) ended SIGNOFF PASS in the same run: DRC, LVS and pex clean, the planted single-orientation Cx caught by LVS, and a core area of 7971 µm².

**The two loops of the reference.** The reference loop sets the master current: its amplifier compares two copies of the master, one across R2 and one across a pfet diode, with a PTAT share beside R2. The swing loop sets the level shifters' bias: its amplifier compares the far end of R with the replica's switching-device source, so that the replica's Vflip stands across R. Neither loop's output moves the other's inputs, so each has its own phase margin. Cx is 17.74 × 17.74 µm for each half and R is l = 18.55 for each half, so the centre frequency keeps 1.3% above 80 MHz and 1.3% below 120 MHz at the slow and fast sign-off corners.

**Start-up of the trip-current cell.** The cell that sets the pair's trip current is self-biased and has two start-ups: one acts with the master's at enable, and one compares a copy of the cell's current with a small copy of the master's and restarts the cell whenever it is off while the master runs. The benches ref_cell_off and en_glitch start the reference with the cell off, and pulse en low for about 0.7 ns through a standard inverter with the oscillator running.

CI runs `signoff run` whole on both configurations. The clean-clone run of e5bf64a (the circuits above), alone on the machine with an empty HOME, ended SIGNOFF OPEN for hogback (every failure a row of `signoff/pending`) and SIGNOFF PASS for the drawn core, with 162 unit tests passing. It gave the figures above, except start-up over temperature: 0.025% at fast, 27 °C, against 0.013% in the runs above. Magic lists the extracted core's capacitors in another order from one extraction to the next, and the start-up figures move at that level. It took 1 h 14 min of wall time and 472 CPU minutes on 8 cores, far over the 185 CPU minutes that keep a 2-core machine inside CI's 120-minute limit (see ci_cpu_budget in `signoff/pending`).

Outside CI, `make crossings` runs each block's short benches at the corner crossings and all 16 trim codes at the three corners; its record is `doc/crossings.md`, misses included. It was last made at commit 8e4fa58, before this run's changes to the reference, the tuning stage and Cx, and has not been made again on these circuits.

## Core layout and the netlist the rows use

`layout/hogback_core.tcl` draws the core from the kit's device generators with explicit routes, reading every w, l and nf from `spice/hogback_core.spice`. Each side is one cluster beside the axis (timing capacitor, hold devices, sources, pair, clamps, the load and shift resistors in one array across the axis, the followers in one deep n-well across it), with the fast nets as metal3 spines next to the axis and only supplies and biases on the side trunks. The plot is `doc/hogback_core_layout.png` (`make layout-png`); the layout notes are in `doc/design_notes.md`.

Every row that names hogback_core, and every whole-oscillator bench, uses `build/extracted_own/hogback_core.spice`, the project's own C-only extraction (`make extract`, signoff's `extracted` key), not Magic's netlist with the kit's technology. The kit's technology puts the MIM plane last in its plane order, so metal4 over metal3 under every MIM is extracted between the plates besides the device, about 4.5% of the MIM on top of its model value; in silicon the top plate lies between the two metals and carries that field itself. `make mim-case` shows it on one 17 × 17 µm MIM (run on the sources of commit 3c66c34): 26.25 fF between the plates besides the 588.2 fF device with the kit's technology, 2.10 fF with the project's copy (`layout/mim_tech.sh`), whose only change puts the MIM plane between metal3 and metal4. signoff matches that netlist against the schematic and requires at least half of Magic's capacitance. `make extract` makes both netlists from the same GDS and prints the wiring on each fast net, everything but the devices counted (as printed in the CI run of a776cf7):

| net | own extraction (signed off) | kit's technology | removed | budget |
| --- | --- | --- | --- | --- |
| outp / outn (drains) | 49.7 / 49.2 fF | 83.1 / 82.6 fF | 33.4 fF | 50 fF, within |
| ga / gb (clamp gates) | 32.9 / 31.7 fF | 66.3 / 65.2 fF | 33.5 fF | 35 fF, within |
| xa / xb (timing nodes) | 42.0 / 41.2 fF | 94.5 / 93.8 fF | 52.5 fF | |
| fa / fb (follower sources) | 18.4 / 18.4 fF | 18.4 / 18.4 fF | 0 | |

## Model and records

The model follows T = 4·Vflip·Cx/I + 2·td term by term: the reference's current as Vflip/R through the trim DAC as built, the degenerated tuning pair solved from its own equation, and the core's flip voltage and switching charge against the current. The model bench (`benches/model.py`, bench `model` in `signoff/hogback.toml`) fits it at each corner to three block benches (the reference with probe loads, the tuning stage alone, and the core with ideal sinks), runs it in Icarus over −0.3 to +0.3 V of tuning in 50 mV steps, runs the whole oscillator on transistors over the same steps, and prints the largest frequency error as model.error_pct together with every fitted parameter. The model and its parameters are described in the datasheet's Model section. The planted fault `tests/faults/trim_reversed.patch` wires the trim bus into the reference in reverse bit order in the top cell. The block benches cannot see it, and the model's agreement must fail.

hogback has no logic: trim and enable are pins. So there is no Icarus reset test, no OpenROAD flow and no logic fault. Icarus runs the model, in the model bench and in the unit tests (`tests/test_model.py`: a known period, the trim bit order, the tuning sign, the corrections, and en holding clk_p low and clk_n high).

The records are make targets outside CI. Each runs the model bench at tt, slow and fast for the parameters, and the drift or trim bench for transistor points, and writes a CSV, a PNG and a summary under `doc/records/`. The committed records were made at commit d649e52 (`make records`, the core extracted):

| record | target | tt | slow | fast |
| --- | --- | --- | --- | --- |
| drift from 27 °C, −40 to 125 °C in 1 °C steps, model (drift bench) | `make temperature-sweep` | −6.16% (−6.90) | −5.77% (−6.40) | −6.42% (−7.37) |
| tuning slope at zero tuning, −0.9 to +0.9 V in 10 mV steps | `make tuning-linearity` | 209 MHz/V | 201 MHz/V | 204 MHz/V |
| largest deviation of the slope from its value at zero, within ±0.1 V | | −19.0% | −17.1% | −24.8% |
| largest trim step at 27 °C, model (trim bench) | `make trim-table` | 4.21% (3.97) | 3.98% (3.98) | 4.47% (4.02) |

The drift record misses the ±4% of the drift row at every corner, as the transistors do. The model's largest trim step exceeds 4% at tt and fast, and the transistors' exceeded it at fast only (4.02%) on the first drawing of the core; the records have not been made again on the redrawn core, nor after the reference and the tuning stage were changed for temperature and supply. The model reads within 1.8% of every drift point and 2.1% of every trim code. Its tuning slope falls to 2.5 to 5% of its value at zero by ±0.3 V, where the pair is nearly fully steered.

## Checking it

The project needs the `signoff` command, which runs the benches at the three corners and holds every figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in `signoff/pending`.

- `make sim` runs the whole oscillator once at typical and prints its frequency, duty and supply current.
- `make test` runs the tests of the measurement code and of the model (Icarus), draws and extracts the core, then runs `signoff run` whole on `signoff/hogback.toml` and on `signoff/hogback_core.toml`, prints `signoff/pending`, and fails unless both verdicts are SIGNOFF PASS or SIGNOFF OPEN.
- `make extract` draws the core and extracts it twice from the same GDS, with the project's copy of the technology (the netlist the rows use) and with the kit's, and prints the wiring on each fast net against its budget. `make mim-case` extracts one MIM alone with both.
- `.ci/run` installs what the checks use (make, iverilog, pytest, numpy) and runs `make test`.
- `make crossings` runs the crossing record (not part of CI).
- `make temperature-sweep`, `make tuning-linearity` and `make trim-table` (or `make records` for all three) write the model's records (not part of CI, about 12 minutes for all three on 6 cores). They plot with matplotlib (`python3 -m pip install matplotlib`).
- `make startup-plot` redraws the start-up plot of the datasheet.

The design review's cases and the benches that cover them are in `doc/design_review.rst`, and the failures met while designing are in `doc/design_notes.md`.
