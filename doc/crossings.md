# Crossing runs

Sign-off runs hogback at three corners (tt, slow and fast). This page records each block's short benches at the crossings between them that the ranges allow, and the frequency of every trim code at the sign-off corners. It is a record, run once and outside CI, and nothing here gates sign-off.

The figures were made by `make crossings` on 2026-12-24 17:31 UTC at commit d191534, with the configuration crossings/crossings.toml. Each bench ran through `signoff sim` with no mismatch samples. The blocks are simulated as schematics, except where the table below names an extracted cell, which comes from the core's layout (build/layout/hogback_core.gds).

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

- balanced_gain at ff_hot_low_vdd_rc_high: 1.51 against at least 2
- reference_startup at ss_cold_rc_low: 0 against at least 1
- reference_startup at ff_hot_low_vdd_rc_high: 0 against at least 1
- reference_startup at sf: 0 against at least 1
- reference_startup at fs: 0 against at least 1
- reference_startup at tt_rc_low: 0 against at least 1
- reference_startup at tt_rc_high: 0 against at least 1
- reference_holds_vflip at ss_cold_rc_low: 2.519 % against at most 2
- reference_holds_vflip at ff_hot_low_vdd_rc_high: 2.079 % against at most 2
- reference_holds_vflip at sf: 2.033 % against at most 2
- reference_holds_vflip at fs: 2.00018 % against at most 2
- reference_holds_vflip at tt_rc_low: 2.043 % against at most 2
- tune_pair_headroom at ff_hot_low_vdd_rc_high: -90.57 mV against at least 0
- centre_frequency at ff_hot_low_vdd_rc_high: 64.45 MHz against 80 to 120
- centre_frequency at tt_rc_high: 70.61 MHz against 80 to 120

Every run gave all of its figures.

## Core

Benches: core_balance.

| Row | Figure | Limit | ss_cold_rc_low | ff_hot_low_vdd_rc_high | sf | fs | tt_rc_low | tt_rc_high |
|---|---|---|---|---|---|---|---|---|
| balanced_gain | core_balance.gain_min | at least 2 | 3.003 | **1.51 MISS** | 2.706 | 2.267 | 2.529 | 2.515 |

## Reference

Benches: swing_loop, ref_start, ref_temp.

| Row | Figure | Limit | ss_cold_rc_low | ff_hot_low_vdd_rc_high | sf | fs | tt_rc_low | tt_rc_high |
|---|---|---|---|---|---|---|---|---|
| swing_loop_stability | swing_loop.phase_margin_deg (deg) | at least 60 | 68.74 | 62.17 | 69.76 | 72.98 | 71.92 | 73.14 |
| swing_loop_startup | swing_loop.starts | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| reference_startup | ref_start.starts | at least 1 | **0 MISS** | **0 MISS** | **0 MISS** | **0 MISS** | **0 MISS** | **0 MISS** |
| replica_swing | ref_temp.vsw_27_v (V) | 0.28 to 0.45 | 0.4298 | 0.3436 | 0.4317 | 0.3349 | 0.3941 | 0.3699 |
| reference_holds_vflip | ref_temp.loop_error_pct (%) | at most 2 | **2.519 MISS** | **2.079 MISS** | **2.033 MISS** | **2.00018 MISS** | **2.043 MISS** | 1.963 |

## Tuning stage

Benches: tune_block.

| Row | Figure | Limit | ss_cold_rc_low | ff_hot_low_vdd_rc_high | sf | fs | tt_rc_low | tt_rc_high |
|---|---|---|---|---|---|---|---|---|
| tune_block_up | tune_block.steered_up_frac | at least 0.85 | 1.044 | 0.8568 | 0.9831 | 0.9697 | 1.004 | 0.9485 |
| tune_block_down | tune_block.steered_down_frac | at most -0.85 | -0.9769 | -0.8507 | -0.9385 | -0.9279 | -0.9517 | -0.9129 |
| tune_block_monotonic | tune_block.min_step_pct (%) | at least -0.01 | -7.371e-10 | -0.002186 | 1.54e-08 | 2.217e-08 | 1.512e-08 | 2.33e-08 |
| tune_tail_headroom | tune_block.tail_margin_mv (mV) | at least 0 | 46.9 | 81.75 | 100.6 | 37.31 | 73.58 | 64.32 |
| tune_pair_headroom | tune_block.pair_margin_mv (mV) | at least 0 | 67.15 | **-90.57 MISS** | 141.8 | 203.7 | 172.8 | 172.7 |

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
| centre_frequency | vco.f_mhz (MHz) | 80 to 120 | 117.1 | **64.45 MISS** | 85.13 | 89.79 | 114.7 | **70.61 MISS** |
| duty | vco.duty_pct (%) | 47 to 53 | 50.84 | 50.28 | 50.39 | 51.35 | 50.72 | 50.46 |
| supply_current | vco.idd_ma (mA) | at most 2.5 (signed off at tt only) | 1.606 | 0.8228 | 1.363 | 1.11 | 1.466 | 1.096 |

## Trim codes

Frequency of each trim code with zero tuning, at 27 C, from the trim bench (extracted core). The slow and fast columns keep their corner's process, supply and passives and take the trim rows' temperature. A step is the change from one code to the next in percent of the lower code.

| Code | tt (MHz) | slow (MHz) | fast (MHz) |
|---|---|---|---|
| 0 | 67.77 | 52.87 | 82.95 |
| 1 | 69.54 | 55.04 | 86.09 |
| 2 | 72.12 | 57.94 | 88.98 |
| 3 | 74.41 | 62.64 | 92.62 |
| 4 | 77.83 | 65.96 | 97.5 |
| 5 | 80.36 | 71.74 | 101.2 |
| 6 | 82.76 | 75.87 | 104.7 |
| 7 | 85.85 | 82.44 | 109 |
| 8 | 88.73 | 84.53 | 112.6 |
| 9 | 91.91 | 90.91 | 117 |
| 10 | 94.89 | 92.7 | 121 |
| 11 | 98.61 | 99.56 | 126 |
| 12 | 104.2 | 102.8 | 133.6 |
| 13 | 108.1 | 108.8 | 138.8 |
| 14 | 111.6 | 110.8 | 143.5 |
| 15 | 115.8 | 116.6 | 149.4 |
| largest step | +5.67% (11 to 12) | +8.76% (4 to 5) | +6.08% (11 to 12) |

The trim_step row allows a largest step of at most 4%, at 27 C.
