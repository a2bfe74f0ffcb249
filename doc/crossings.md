# Crossings

The sign-off's corners pair each process corner with one end of the supply and, at slow and fast, with matching passives. Here each block's shortest bench runs once at the combinations that the specification's ranges allow and the sign-off does not run: slow and cold at both mode supplies, fast and hot at low supply, passives against the transistors, and the delay-line bias at 9 and 11 uA where each tap is tightest.

The fast-mode benches (access, rbl_fast, reset_write) run from the corner's vdd and the low-voltage ones (rbl_lv, mode_change) from its vdd_lv. The cell and latch benches run at both. The passives corners leave the bitcell out, because it holds no resistor or capacitor, so its figures there are those of the plain device corner.

Every figure of the column benches comes from the extracted column with the schematic periphery, and those of hold_snm and write_margin from the schematic cell, each line from one run without mismatch, in `make crossings` (dingo/crossings.py) of 2026-12-26, which took 23.1 CPU-minutes. Each line is `signoff sim benches/crossings.toml` with the options in its Run column and `--samples 0`. The limits are those of the sign-off's rows on the same figure. Sigma and stretch rows are left out, because one sample cannot be held to them. This file is written by the make target.

## Corners

| Corner | Process | Temperature | vdd (fast mode) | vdd_lv (LV mode) | Resistors, capacitors | ibias |
|---|---|---|---|---|---|---|
| ss_cold | ss | -40 C | 1.62 V | 1.4 V | high, high | 10 uA |
| ff_hot | ff | 125 C | 1.62 V | 1.4 V | low, low | 10 uA |
| fs_hot | fs | 125 C | 1.62 V | 1.4 V | typical | 10 uA |
| ff_passives_high | ff | 125 C | 1.98 V | 1.6 V | high, high | 10 uA |
| ss_passives_low | ss | -40 C | 1.62 V | 1.4 V | low, low | 10 uA |
| ss_cold_bias_low | ss | -40 C | 1.62 V | 1.4 V | high, high | 9 uA |
| fs_hot_bias_high | fs | 125 C | 1.62 V | 1.4 V | typical | 11 uA |

## Results

| Case | Corner | Supply | Bench | Figures | Row limits | Result | Run |
|---|---|---|---|---|---|---|---|
| Slow and cold | ss_cold | 1.62 V | hold_snm | snm_state0_mv = 674.63, snm_state1_mv = 674.63 | hold_snm_state0_mean: at least 180 mV<br>hold_snm_state1_mean: at least 180 mV | pass | `hold_snm --corner ss_cold` |
| Slow and cold | ss_cold | 1.4 V | hold_snm | snm_state0_mv = 582.78, snm_state1_mv = 582.78 | hold_snm_state0_mean: at least 180 mV<br>hold_snm_state1_mean: at least 180 mV | pass | `hold_snm --corner ss_cold --at vdd=1.4` |
| Slow and cold | ss_cold | 1.62 V | write_margin | margin_write0_mv = 573.69, margin_write1_mv = 566.68 | write_margin_write0_mean: at least 200 mV<br>write_margin_write1_mean: at least 200 mV | pass | `write_margin --corner ss_cold` |
| Slow and cold | ss_cold | 1.4 V | write_margin | margin_write0_mv = 445.76, margin_write1_mv = 443.4 | write_margin_write0_mean: at least 200 mV<br>write_margin_write1_mean: at least 200 mV | pass | `write_margin --corner ss_cold --at vdd=1.4` |
| Slow and cold | ss_cold | 1.62 V | offset | offset_mv = -1.4335, kick_mv = 194.64 | offset_mean: -60 to 60 mV | pass | `offset --corner ss_cold` |
| Slow and cold | ss_cold | 1.4 V | offset | offset_mv = -2.0314, kick_mv = 147.47 | offset_mean: -60 to 60 mV | pass | `offset --corner ss_cold --at vdd=1.4` |
| Slow and cold | ss_cold | 1.62 V | access | access_ns = 3.7571 | access_time: at most 4.0 ns<br>access_time_bias_low: at most 4.0 ns | pass | `access --corner ss_cold` |
| Slow and cold | ss_cold | 1.62 V | rbl_fast | signal_one_mv = 499.17, signal_zero_mv = 1131.3, signal_mv = 499.17, kick_mv = 341.68 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner ss_cold` |
| Slow and cold | ss_cold | 1.62 V | reset_write | errors = 0 | reset_write_errors: at most 0 errors | pass | `reset_write --corner ss_cold` |
| Slow and cold | ss_cold | 1.4 V | rbl_lv | signal_one_mv = 431.53, signal_zero_mv = 978.44, signal_mv = 431.53, kick_mv = 264.22 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner ss_cold` |
| Slow and cold | ss_cold | 1.4 V | mode_change | errors = 0, tap_error_ns = 3.6647e-06 | mode_change_errors: at most 0 errors<br>mode_change_tap: at most 0.1 ns | pass | `mode_change --corner ss_cold` |
| Fast and hot at low supply | ff_hot | 1.62 V | hold_snm | snm_state0_mv = 612.82, snm_state1_mv = 612.82 | hold_snm_state0_mean: at least 180 mV<br>hold_snm_state1_mean: at least 180 mV | pass | `hold_snm --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.4 V | hold_snm | snm_state0_mv = 553.67, snm_state1_mv = 553.67 | hold_snm_state0_mean: at least 180 mV<br>hold_snm_state1_mean: at least 180 mV | pass | `hold_snm --corner ff_hot --at vdd=1.4` |
| Fast and hot at low supply | ff_hot | 1.62 V | write_margin | margin_write0_mv = 522.8, margin_write1_mv = 519.62 | write_margin_write0_mean: at least 200 mV<br>write_margin_write1_mean: at least 200 mV | pass | `write_margin --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.4 V | write_margin | margin_write0_mv = 406.38, margin_write1_mv = 403.55 | write_margin_write0_mean: at least 200 mV<br>write_margin_write1_mean: at least 200 mV | pass | `write_margin --corner ff_hot --at vdd=1.4` |
| Fast and hot at low supply | ff_hot | 1.62 V | offset | offset_mv = -2.5365, kick_mv = 243.85 | offset_mean: -60 to 60 mV | pass | `offset --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.4 V | offset | offset_mv = -3.5053, kick_mv = 197.14 | offset_mean: -60 to 60 mV | pass | `offset --corner ff_hot --at vdd=1.4` |
| Fast and hot at low supply | ff_hot | 1.62 V | access | access_ns = 3.1007 | access_time: at most 4.0 ns<br>access_time_bias_low: at most 4.0 ns | pass | `access --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.62 V | rbl_fast | signal_one_mv = 486.59, signal_zero_mv = 1121.6, signal_mv = 486.59, kick_mv = 373.84 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.62 V | reset_write | errors = 0 | reset_write_errors: at most 0 errors | pass | `reset_write --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.4 V | rbl_lv | signal_one_mv = 431.11, signal_zero_mv = 978.22, signal_mv = 431.11, kick_mv = 315.3 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.4 V | mode_change | errors = 0, tap_error_ns = 9.7039e-05 | mode_change_errors: at most 0 errors<br>mode_change_tap: at most 0.1 ns | pass | `mode_change --corner ff_hot` |
| Fast and hot at low supply | fs_hot | 1.62 V | hold_snm | snm_state0_mv = 626.52, snm_state1_mv = 626.52 | hold_snm_state0_mean: at least 180 mV<br>hold_snm_state1_mean: at least 180 mV | pass | `hold_snm --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.4 V | hold_snm | snm_state0_mv = 555.04, snm_state1_mv = 555.04 | hold_snm_state0_mean: at least 180 mV<br>hold_snm_state1_mean: at least 180 mV | pass | `hold_snm --corner fs_hot --at vdd=1.4` |
| Fast and hot at low supply | fs_hot | 1.62 V | write_margin | margin_write0_mv = 438.09, margin_write1_mv = 438.75 | write_margin_write0_mean: at least 200 mV<br>write_margin_write1_mean: at least 200 mV | pass | `write_margin --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.4 V | write_margin | margin_write0_mv = 328.98, margin_write1_mv = 326.21 | write_margin_write0_mean: at least 200 mV<br>write_margin_write1_mean: at least 200 mV | pass | `write_margin --corner fs_hot --at vdd=1.4` |
| Fast and hot at low supply | fs_hot | 1.62 V | offset | offset_mv = -5.481, kick_mv = 216.81 | offset_mean: -60 to 60 mV | pass | `offset --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.4 V | offset | offset_mv = -6.1367, kick_mv = 172.37 | offset_mean: -60 to 60 mV | pass | `offset --corner fs_hot --at vdd=1.4` |
| Fast and hot at low supply | fs_hot | 1.62 V | access | access_ns = 3.2197 | access_time: at most 4.0 ns<br>access_time_bias_low: at most 4.0 ns | pass | `access --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.62 V | rbl_fast | signal_one_mv = 495.55, signal_zero_mv = 775.14, signal_mv = 495.55, kick_mv = 357.02 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.62 V | reset_write | errors = 0 | reset_write_errors: at most 0 errors | pass | `reset_write --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.4 V | rbl_lv | signal_one_mv = 434.13, signal_zero_mv = 877.89, signal_mv = 434.13, kick_mv = 283.24 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.4 V | mode_change | errors = 0, tap_error_ns = 0.0067712 | mode_change_errors: at most 0 errors<br>mode_change_tap: at most 0.1 ns | pass | `mode_change --corner fs_hot` |
| Passives against transistors | ff_passives_high | 1.98 V | offset | offset_mv = -0.667, kick_mv = 322.83 | offset_mean: -60 to 60 mV | pass | `offset --corner ff_passives_high` |
| Passives against transistors | ff_passives_high | 1.6 V | offset | offset_mv = -2.28, kick_mv = 237.69 | offset_mean: -60 to 60 mV | pass | `offset --corner ff_passives_high --at vdd=1.6` |
| Passives against transistors | ff_passives_high | 1.98 V | access | access_ns = 2.9971 | access_time: at most 4.0 ns<br>access_time_bias_low: at most 4.0 ns | pass | `access --corner ff_passives_high` |
| Passives against transistors | ff_passives_high | 1.98 V | rbl_fast | signal_one_mv = 554.92, signal_zero_mv = 1393.1, signal_mv = 554.92, kick_mv = 452.21 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner ff_passives_high` |
| Passives against transistors | ff_passives_high | 1.98 V | reset_write | errors = 0 | reset_write_errors: at most 0 errors | pass | `reset_write --corner ff_passives_high` |
| Passives against transistors | ff_passives_high | 1.6 V | rbl_lv | signal_one_mv = 478.08, signal_zero_mv = 1121.9, signal_mv = 478.08, kick_mv = 365.67 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner ff_passives_high` |
| Passives against transistors | ff_passives_high | 1.6 V | mode_change | errors = 0, tap_error_ns = 0.00087461 | mode_change_errors: at most 0 errors<br>mode_change_tap: at most 0.1 ns | pass | `mode_change --corner ff_passives_high` |
| Passives against transistors | ss_passives_low | 1.62 V | offset | offset_mv = -1.4335, kick_mv = 194.64 | offset_mean: -60 to 60 mV | pass | `offset --corner ss_passives_low` |
| Passives against transistors | ss_passives_low | 1.4 V | offset | offset_mv = -2.0316, kick_mv = 147.47 | offset_mean: -60 to 60 mV | pass | `offset --corner ss_passives_low --at vdd=1.4` |
| Passives against transistors | ss_passives_low | 1.62 V | access | access_ns = 3.757 | access_time: at most 4.0 ns<br>access_time_bias_low: at most 4.0 ns | pass | `access --corner ss_passives_low` |
| Passives against transistors | ss_passives_low | 1.62 V | rbl_fast | signal_one_mv = 499.14, signal_zero_mv = 1131.4, signal_mv = 499.14, kick_mv = 341.68 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner ss_passives_low` |
| Passives against transistors | ss_passives_low | 1.62 V | reset_write | errors = 0 | reset_write_errors: at most 0 errors | pass | `reset_write --corner ss_passives_low` |
| Passives against transistors | ss_passives_low | 1.4 V | rbl_lv | signal_one_mv = 431.49, signal_zero_mv = 978.47, signal_mv = 431.49, kick_mv = 264.22 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner ss_passives_low` |
| Passives against transistors | ss_passives_low | 1.4 V | mode_change | errors = 0, tap_error_ns = 3.6235e-06 | mode_change_errors: at most 0 errors<br>mode_change_tap: at most 0.1 ns | pass | `mode_change --corner ss_passives_low` |
| Delay-line bias, tap 1 and tap 2 | ss_cold_bias_low | 1.62 V | access | access_ns = 3.876 | access_time: at most 4.0 ns<br>access_time_bias_low: at most 4.0 ns | pass | `access --corner ss_cold_bias_low` |
| Delay-line bias, tap 1 and tap 2 | ss_cold_bias_low | 1.62 V | rbl_fast | signal_one_mv = 496.92, signal_zero_mv = 1132.6, signal_mv = 496.92, kick_mv = 339.47 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner ss_cold_bias_low` |
| Delay-line bias, tap 1 and tap 2 | ss_cold_bias_low | 1.4 V | rbl_lv | signal_one_mv = 431.13, signal_zero_mv = 978.54, signal_mv = 431.13, kick_mv = 266.71 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner ss_cold_bias_low` |
| Delay-line bias, tap 1 and tap 2 | fs_hot_bias_high | 1.62 V | rbl_fast | signal_one_mv = 498.82, signal_zero_mv = 580.72, signal_mv = 498.82, kick_mv = 360.48 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner fs_hot_bias_high` |
| Delay-line bias, tap 1 and tap 2 | fs_hot_bias_high | 1.4 V | rbl_lv | signal_one_mv = 434.39, signal_zero_mv = 799.24, signal_mv = 434.39, kick_mv = 284.25 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner fs_hot_bias_high` |

## Misses

None.

## Bias override

The bias corners set ibias in their params. signoff writes those as .param lines both before and after the deck, and ngspice takes the last, so a corner's value replaces the 10 uA default of benches/read_path.spice. The target checks this in the decks as run:

- ss_cold_bias_low: `.param ibias=9e-06` is the last ibias line of build/corners/crossings/ss_cold_bias_low/access/spec/access/ss_cold_bias_low/run.sp, after the deck's own `.param ibias = 10u`.
- fs_hot_bias_high: `.param ibias=1.1e-05` is the last ibias line of build/corners/crossings/fs_hot_bias_high/rbl_fast/spec/rbl_fast/fs_hot_bias_high/run.sp, after the deck's own `.param ibias = 10u`.
