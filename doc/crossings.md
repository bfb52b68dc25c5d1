# Crossing runs

Sign-off runs hogback at three corners (tt, slow and fast). This page records each block's short benches at the crossings between them that the ranges allow, and the frequency of every trim code at the sign-off corners. It is a record, run once and outside CI, and nothing here gates sign-off.

The figures were made by `make crossings` on 2026-12-24 19:57 UTC at commit 7ee58bc, with the configuration crossings/crossings.toml. Each bench ran through `signoff sim` with no mismatch samples. The blocks are simulated as schematics, except where the table below names an extracted cell, which comes from the core's layout (build/layout/hogback_core.gds).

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

- balanced_gain at ff_hot_low_vdd_rc_high: 1.53 against at least 2
- reference_startup at ff_hot_low_vdd_rc_high: 0 against at least 1
- reference_startup at fs: 0 against at least 1
- reference_holds_vflip at ss_cold_rc_low: 2.233 % against at most 2
- tune_tail_headroom at fs: -2.59 mV against at least 0
- tune_pair_headroom at ff_hot_low_vdd_rc_high: -34.87 mV against at least 0
- centre_frequency at ss_cold_rc_low: 132.5 MHz against 80 to 120
- centre_frequency at ff_hot_low_vdd_rc_high: 70.51 MHz against 80 to 120
- centre_frequency at tt_rc_low: 129.7 MHz against 80 to 120
- centre_frequency at tt_rc_high: 79.19 MHz against 80 to 120

Every run gave all of its figures.

## Core

Benches: core_balance.

| Row | Figure | Limit | ss_cold_rc_low | ff_hot_low_vdd_rc_high | sf | fs | tt_rc_low | tt_rc_high |
|---|---|---|---|---|---|---|---|---|
| balanced_gain | core_balance.gain_min | at least 2 | 3 | **1.53 MISS** | 2.712 | 2.283 | 2.546 | 2.522 |

## Reference

Benches: swing_loop, ref_start, ref_temp.

| Row | Figure | Limit | ss_cold_rc_low | ff_hot_low_vdd_rc_high | sf | fs | tt_rc_low | tt_rc_high |
|---|---|---|---|---|---|---|---|---|
| swing_loop_stability | swing_loop.phase_margin_deg (deg) | at least 60 | 67.87 | 69.04 | 71.94 | 79.36 | 75.31 | 79.24 |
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
| centre_frequency | vco.f_mhz (MHz) | 80 to 120 | **132.5 MISS** | **70.51 MISS** | 95.24 | 101.3 | **129.7 MISS** | **79.19 MISS** |
| duty | vco.duty_pct (%) | 47 to 53 | 50.87 | 50.33 | 50.41 | 51.53 | 50.77 | 50.49 |
| supply_current | vco.idd_ma (mA) | at most 2.5 (signed off at tt only) | 1.604 | 0.8259 | 1.361 | 1.123 | 1.476 | 1.103 |

## Trim codes

Frequency of each trim code with zero tuning, at 27 C, from the trim bench (extracted core). The slow and fast columns keep their corner's process, supply and passives and take the trim rows' temperature. A step is the change from one code to the next in percent of the lower code.

| Code | tt (MHz) | slow (MHz) | fast (MHz) |
|---|---|---|---|
| 0 | 73.06 | 59.58 | 94.31 |
| 1 | 75.73 | 61.74 | 97.8 |
| 2 | 78.54 | 64.03 | 101.5 |
| 3 | 81.44 | 66.36 | 105.2 |
| 4 | 84.64 | 68.96 | 109.4 |
| 5 | 87.81 | 71.49 | 113.6 |
| 6 | 91.14 | 74.21 | 118 |
| 7 | 94.57 | 76.95 | 122.4 |
| 8 | 98.32 | 80.01 | 127.4 |
| 9 | 102.1 | 83 | 132.3 |
| 10 | 106 | 86.19 | 137.4 |
| 11 | 110 | 89.41 | 142.7 |
| 12 | 114.3 | 92.94 | 148.3 |
| 13 | 118.8 | 96.46 | 154.1 |
| 14 | 123.4 | 100.2 | 160.1 |
| 15 | 128.1 | 104 | 166.3 |
| largest step | +3.97% (7 to 8) | +3.98% (7 to 8) | +4.02% (7 to 8) |

The trim_step row allows a largest step of at most 4%, at 27 C.
