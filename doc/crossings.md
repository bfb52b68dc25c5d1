# Crossing runs

Sign-off runs hogback at three corners (tt, slow and fast). This page records each block's short benches at the crossings between them that the ranges allow, and the frequency of every trim code at the sign-off corners. It is a record, run once and outside CI, and nothing here gates sign-off.

The figures were made by `make crossings` on 2026-12-25 06:04 UTC at commit 8e4fa58, with the configuration crossings/crossings.toml. Each bench ran through `signoff sim` with no mismatch samples. The blocks are simulated as schematics, except where the table below names an extracted cell, which comes from the core's layout (build/layout/hogback_core.gds).

| Bench | Block | Extracted cells |
|---|---|---|
| core_balance | core | hogback_core |
| swing_loop | reference | none |
| ref_start | reference | none |
| ref_temp | reference | none |
| tune_block | tuning stage | none |
| buf_block | buffer | none |
| vco | whole oscillator | hogback_core |
| trim | trim table | hogback_core |

## Crossings

| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.62 | -40 | low | low |
| ff_hot_low_vdd_rc_high | ff | 1.62 | 125 | high | high |
| sf | sf | 1.8 | 27 | typical | typical |
| fs | fs | 1.8 | 27 | typical | typical |
| tt_rc_low | tt | 1.8 | 27 | low | low |
| tt_rc_high | tt | 1.8 | 27 | high | high |

## Misses and failures

These rows are missed at a crossing (a stretch row, or one signed off at named corners only, is printed and not counted):

- balanced_gain at ff_hot_low_vdd_rc_high: 1.522 against at least 2
- reference_startup at ff_hot_low_vdd_rc_high: 0 against at least 1
- reference_startup at fs: 0 against at least 1
- reference_holds_vflip at ss_cold_rc_low: 2.233 % against at most 2
- tune_tail_headroom at fs: -2.59 mV against at least 0
- tune_pair_headroom at ff_hot_low_vdd_rc_high: -34.87 mV against at least 0
- centre_frequency at ss_cold_rc_low: 131.7 MHz against 80 to 120
- centre_frequency at ff_hot_low_vdd_rc_high: 71.13 MHz against 80 to 120
- centre_frequency at tt_rc_low: 129.8 MHz against 80 to 120
- centre_frequency at tt_rc_high: 78.92 MHz against 80 to 120

Every run gave all of its figures.

## Core

Benches: core_balance.

| Row | Figure | Limit | ss_cold_rc_low | ff_hot_low_vdd_rc_high | sf | fs | tt_rc_low | tt_rc_high |
|---|---|---|---|---|---|---|---|---|
| balanced_gain | core_balance.gain_min | at least 2 | 2.986 | **1.522 MISS** | 2.696 | 2.264 | 2.522 | 2.508 |

## Reference

Benches: swing_loop, ref_start, ref_temp.

| Row | Figure | Limit | ss_cold_rc_low | ff_hot_low_vdd_rc_high | sf | fs | tt_rc_low | tt_rc_high |
|---|---|---|---|---|---|---|---|---|
| swing_loop_stability | swing_loop.phase_margin_deg (deg) | at least 60 | 68.99 | 69.7 | 72.99 | 80.41 | 76.48 | 80.25 |
| swing_loop_startup | swing_loop.starts | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| reference_startup | ref_start.starts | at least 1 | 1 | **0 MISS** | 1 | **0 MISS** | 1 | 1 |
| replica_swing | ref_temp.vsw_27_v (V) | 0.28 to 0.45 | 0.4292 | 0.343 | 0.4311 | 0.3342 | 0.3935 | 0.3693 |
| reference_holds_vflip | ref_temp.loop_error_pct (%) | at most 2 | **2.233 MISS** | 1.741 | 1.76 | 1.619 | 1.726 | 1.62 |

## Tuning stage

Benches: tune_block.

| Row | Figure | Limit | ss_cold_rc_low | ff_hot_low_vdd_rc_high | sf | fs | tt_rc_low | tt_rc_high |
|---|---|---|---|---|---|---|---|---|
| tune_block_up | tune_block.steered_up_frac | at least 0.85 | 1.078 | 0.9193 | 1.019 | 1.004 | 1.042 | 0.9799 |
| tune_block_down | tune_block.steered_down_frac | at most -0.85 | -0.9789 | -0.8665 | -0.9452 | -0.9356 | -0.9571 | -0.9217 |
| tune_block_monotonic | tune_block.min_step_pct (%) | at least -0.01 | 0 | -0.0003686 | 2.098e-08 | 2.955e-08 | 2.04e-08 | 3.071e-08 |
| tune_tail_headroom | tune_block.tail_margin_mv (mV) | at least 0 | 12.09 | 44.65 | 71.65 | **-2.59 MISS** | 38.23 | 29.49 |
| tune_pair_headroom | tune_block.pair_margin_mv (mV) | at least 0 | 116.2 | **-34.87 MISS** | 183.8 | 261.8 | 222.8 | 222.8 |

## Buffer

Benches: buf_block.

| Row | Figure | Limit | ss_cold_rc_low | ff_hot_low_vdd_rc_high | sf | fs | tt_rc_low | tt_rc_high |
|---|---|---|---|---|---|---|---|---|
| buffer_duty | buf_block.duty_p_pct (%) | 49 to 51 | 49.71 | 50.19 | 50.25 | 50.18 | 50.1 | 50.1 |

## Whole oscillator

Benches: vco.

| Row | Figure | Limit | ss_cold_rc_low | ff_hot_low_vdd_rc_high | sf | fs | tt_rc_low | tt_rc_high |
|---|---|---|---|---|---|---|---|---|
| function_tt | vco.function | at least 1 (signed off at tt only) | 1 | 1 | 1 | 1 | 1 | 1 |
| function | vco.function | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| centre_frequency | vco.f_mhz (MHz) | 80 to 120 | **131.7 MISS** | **71.13 MISS** | 94.86 | 101.6 | **129.8 MISS** | **78.92 MISS** |
| duty | vco.duty_pct (%) | 47 to 53 | 50.53 | 50.32 | 50.36 | 51.42 | 50.69 | 50.45 |
| supply_current | vco.idd_ma (mA) | at most 2.5 (signed off at tt only) | 1.605 | 0.8244 | 1.359 | 1.121 | 1.475 | 1.102 |

## Trim codes

Frequency of each trim code with zero tuning, at 27 C, from the trim bench (extracted core). The slow and fast columns keep their corner's process, supply and passives and take the trim rows' temperature. A step is the change from one code to the next in percent of the lower code.

| Code | tt (MHz) | slow (MHz) | fast (MHz) |
|---|---|---|---|
| 0 | 73.08 | 59.31 | 94.9 |
| 1 | 75.75 | 61.44 | 98.4 |
| 2 | 78.56 | 63.73 | 102.1 |
| 3 | 81.44 | 66.03 | 105.8 |
| 4 | 84.62 | 68.64 | 110 |
| 5 | 87.77 | 71.15 | 114.1 |
| 6 | 91.07 | 73.83 | 118.5 |
| 7 | 94.47 | 76.54 | 122.9 |
| 8 | 98.19 | 79.55 | 127.8 |
| 9 | 101.9 | 82.5 | 132.7 |
| 10 | 105.8 | 85.64 | 137.8 |
| 11 | 109.8 | 88.81 | 143.1 |
| 12 | 114 | 92.28 | 148.6 |
| 13 | 118.3 | 95.74 | 154.3 |
| 14 | 122.9 | 99.41 | 160.3 |
| 15 | 127.6 | 103.1 | 166.5 |
| largest step | +3.94% (7 to 8) | +3.94% (3 to 4) | +3.97% (7 to 8) |

The trim_step row allows a largest step of at most 4%, at 27 C.
