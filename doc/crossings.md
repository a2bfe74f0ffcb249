# Crossings

The sign-off's corners pair each process corner with one end of the supply and, at slow and fast, with matching passives. Here each block's shortest bench runs once at the combinations that the specification's ranges allow and the sign-off does not run: slow and cold at both mode supplies, fast and hot at low supply, passives against the transistors, and the delay-line bias at 9 and 11 uA where each tap is tightest.

The fast-mode benches (access, rbl_fast, reset_write) run from the corner's vdd and the low-voltage ones (rbl_lv, mode_change) from its vdd_lv. The cell and latch benches run at both. The passives corners leave the bitcell out, because it holds no resistor or capacitor, so its figures there are those of the plain device corner.

Every figure here comes from the schematic, each line from one run without mismatch, in `make crossings` (dingo/crossings.py) of 2026-12-25, which took 15.5 CPU-minutes. Each line is `signoff sim benches/crossings.toml` with the options in its Run column and `--samples 0`. The limits are those of the sign-off's rows on the same figure. Sigma and stretch rows are left out, because one sample cannot be held to them. This file is written by the make target.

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
| Slow and cold | ss_cold | 1.62 V | offset | offset_mv = 31.227, kick_mv = 249.66 | offset_mean: -60 to 60 mV | pass | `offset --corner ss_cold` |
| Slow and cold | ss_cold | 1.4 V | offset | offset_mv = 21.872, kick_mv = 189.09 | offset_mean: -60 to 60 mV | pass | `offset --corner ss_cold --at vdd=1.4` |
| Slow and cold | ss_cold | 1.62 V | access | access_ns = 3.5837 | access_time: at most 4.0 ns<br>access_time_bias_low: at most 4.0 ns | pass | `access --corner ss_cold` |
| Slow and cold | ss_cold | 1.62 V | rbl_fast | signal_one_mv = 485.51, signal_zero_mv = 1133, signal_mv = 485.51, kick_mv = 421.98 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner ss_cold` |
| Slow and cold | ss_cold | 1.62 V | reset_write | errors = 0 | reset_write_errors: at most 0 errors | pass | `reset_write --corner ss_cold` |
| Slow and cold | ss_cold | 1.4 V | rbl_lv | signal_one_mv = 420.12, signal_zero_mv = 979.04, signal_mv = 420.12, kick_mv = 331.01 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner ss_cold` |
| Slow and cold | ss_cold | 1.4 V | mode_change | errors = 0, tap_error_ns = 0.00027418 | mode_change_errors: at most 0 errors<br>mode_change_tap: at most 0.1 ns | pass | `mode_change --corner ss_cold` |
| Fast and hot at low supply | ff_hot | 1.62 V | hold_snm | snm_state0_mv = 612.82, snm_state1_mv = 612.82 | hold_snm_state0_mean: at least 180 mV<br>hold_snm_state1_mean: at least 180 mV | pass | `hold_snm --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.4 V | hold_snm | snm_state0_mv = 553.67, snm_state1_mv = 553.67 | hold_snm_state0_mean: at least 180 mV<br>hold_snm_state1_mean: at least 180 mV | pass | `hold_snm --corner ff_hot --at vdd=1.4` |
| Fast and hot at low supply | ff_hot | 1.62 V | write_margin | margin_write0_mv = 522.8, margin_write1_mv = 519.62 | write_margin_write0_mean: at least 200 mV<br>write_margin_write1_mean: at least 200 mV | pass | `write_margin --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.4 V | write_margin | margin_write0_mv = 406.38, margin_write1_mv = 403.55 | write_margin_write0_mean: at least 200 mV<br>write_margin_write1_mean: at least 200 mV | pass | `write_margin --corner ff_hot --at vdd=1.4` |
| Fast and hot at low supply | ff_hot | 1.62 V | offset | offset_mv = 48.975, kick_mv = 321.33 | offset_mean: -60 to 60 mV | pass | `offset --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.4 V | offset | offset_mv = 36.247, kick_mv = 257.95 | offset_mean: -60 to 60 mV | pass | `offset --corner ff_hot --at vdd=1.4` |
| Fast and hot at low supply | ff_hot | 1.62 V | access | access_ns = 2.9778 | access_time: at most 4.0 ns<br>access_time_bias_low: at most 4.0 ns | pass | `access --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.62 V | rbl_fast | signal_one_mv = 475.41, signal_zero_mv = 1137, signal_mv = 475.41, kick_mv = 473.04 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.62 V | reset_write | errors = 0 | reset_write_errors: at most 0 errors | pass | `reset_write --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.4 V | rbl_lv | signal_one_mv = 426.21, signal_zero_mv = 980.09, signal_mv = 426.21, kick_mv = 398.73 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner ff_hot` |
| Fast and hot at low supply | ff_hot | 1.4 V | mode_change | errors = 0, tap_error_ns = 0.005055 | mode_change_errors: at most 0 errors<br>mode_change_tap: at most 0.1 ns | pass | `mode_change --corner ff_hot` |
| Fast and hot at low supply | fs_hot | 1.62 V | hold_snm | snm_state0_mv = 626.52, snm_state1_mv = 626.52 | hold_snm_state0_mean: at least 180 mV<br>hold_snm_state1_mean: at least 180 mV | pass | `hold_snm --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.4 V | hold_snm | snm_state0_mv = 555.04, snm_state1_mv = 555.04 | hold_snm_state0_mean: at least 180 mV<br>hold_snm_state1_mean: at least 180 mV | pass | `hold_snm --corner fs_hot --at vdd=1.4` |
| Fast and hot at low supply | fs_hot | 1.62 V | write_margin | margin_write0_mv = 438.09, margin_write1_mv = 438.75 | write_margin_write0_mean: at least 200 mV<br>write_margin_write1_mean: at least 200 mV | pass | `write_margin --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.4 V | write_margin | margin_write0_mv = 328.98, margin_write1_mv = 326.21 | write_margin_write0_mean: at least 200 mV<br>write_margin_write1_mean: at least 200 mV | pass | `write_margin --corner fs_hot --at vdd=1.4` |
| Fast and hot at low supply | fs_hot | 1.62 V | offset | offset_mv = 32.647, kick_mv = 277.54 | offset_mean: -60 to 60 mV | pass | `offset --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.4 V | offset | offset_mv = 22.768, kick_mv = 222.19 | offset_mean: -60 to 60 mV | pass | `offset --corner fs_hot --at vdd=1.4` |
| Fast and hot at low supply | fs_hot | 1.62 V | access | access_ns = 3.0694 | access_time: at most 4.0 ns<br>access_time_bias_low: at most 4.0 ns | pass | `access --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.62 V | rbl_fast | signal_one_mv = 483.32, signal_zero_mv = 1029.3, signal_mv = 483.32, kick_mv = 444.75 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.62 V | reset_write | errors = 0 | reset_write_errors: at most 0 errors | pass | `reset_write --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.4 V | rbl_lv | signal_one_mv = 421.07, signal_zero_mv = 969.47, signal_mv = 421.07, kick_mv = 355.51 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner fs_hot` |
| Fast and hot at low supply | fs_hot | 1.4 V | mode_change | errors = 0, tap_error_ns = 0.003286 | mode_change_errors: at most 0 errors<br>mode_change_tap: at most 0.1 ns | pass | `mode_change --corner fs_hot` |
| Passives against transistors | ff_passives_high | 1.98 V | offset | offset_mv = 70.867, kick_mv = 429.53 | offset_mean: -60 to 60 mV | **miss** | `offset --corner ff_passives_high` |
| Passives against transistors | ff_passives_high | 1.6 V | offset | offset_mv = 47.438, kick_mv = 313.65 | offset_mean: -60 to 60 mV | pass | `offset --corner ff_passives_high --at vdd=1.6` |
| Passives against transistors | ff_passives_high | 1.98 V | access | access_ns = 2.9 | access_time: at most 4.0 ns<br>access_time_bias_low: at most 4.0 ns | pass | `access --corner ff_passives_high` |
| Passives against transistors | ff_passives_high | 1.98 V | rbl_fast | signal_one_mv = 541.92, signal_zero_mv = 1397.5, signal_mv = 541.92, kick_mv = 583.96 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner ff_passives_high` |
| Passives against transistors | ff_passives_high | 1.98 V | reset_write | errors = 0 | reset_write_errors: at most 0 errors | pass | `reset_write --corner ff_passives_high` |
| Passives against transistors | ff_passives_high | 1.6 V | rbl_lv | signal_one_mv = 470.65, signal_zero_mv = 1123.8, signal_mv = 470.65, kick_mv = 467.44 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner ff_passives_high` |
| Passives against transistors | ff_passives_high | 1.6 V | mode_change | errors = 0, tap_error_ns = 0.005902 | mode_change_errors: at most 0 errors<br>mode_change_tap: at most 0.1 ns | pass | `mode_change --corner ff_passives_high` |
| Passives against transistors | ss_passives_low | 1.62 V | offset | offset_mv = 31.227, kick_mv = 249.67 | offset_mean: -60 to 60 mV | pass | `offset --corner ss_passives_low` |
| Passives against transistors | ss_passives_low | 1.4 V | offset | offset_mv = 21.872, kick_mv = 189.09 | offset_mean: -60 to 60 mV | pass | `offset --corner ss_passives_low --at vdd=1.4` |
| Passives against transistors | ss_passives_low | 1.62 V | access | access_ns = 3.5837 | access_time: at most 4.0 ns<br>access_time_bias_low: at most 4.0 ns | pass | `access --corner ss_passives_low` |
| Passives against transistors | ss_passives_low | 1.62 V | rbl_fast | signal_one_mv = 485.49, signal_zero_mv = 1133, signal_mv = 485.49, kick_mv = 421.98 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner ss_passives_low` |
| Passives against transistors | ss_passives_low | 1.62 V | reset_write | errors = 0 | reset_write_errors: at most 0 errors | pass | `reset_write --corner ss_passives_low` |
| Passives against transistors | ss_passives_low | 1.4 V | rbl_lv | signal_one_mv = 420.11, signal_zero_mv = 979.05, signal_mv = 420.11, kick_mv = 331.01 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner ss_passives_low` |
| Passives against transistors | ss_passives_low | 1.4 V | mode_change | errors = 0, tap_error_ns = 8.4796e-05 | mode_change_errors: at most 0 errors<br>mode_change_tap: at most 0.1 ns | pass | `mode_change --corner ss_passives_low` |
| Delay-line bias, tap 1 and tap 2 | ss_cold_bias_low | 1.62 V | access | access_ns = 3.7005 | access_time: at most 4.0 ns<br>access_time_bias_low: at most 4.0 ns | pass | `access --corner ss_cold_bias_low` |
| Delay-line bias, tap 1 and tap 2 | ss_cold_bias_low | 1.62 V | rbl_fast | signal_one_mv = 485.09, signal_zero_mv = 1133, signal_mv = 485.09, kick_mv = 421.74 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner ss_cold_bias_low` |
| Delay-line bias, tap 1 and tap 2 | ss_cold_bias_low | 1.4 V | rbl_lv | signal_one_mv = 419.72, signal_zero_mv = 979.1, signal_mv = 419.72, kick_mv = 330.72 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner ss_cold_bias_low` |
| Delay-line bias, tap 1 and tap 2 | fs_hot_bias_high | 1.62 V | rbl_fast | signal_one_mv = 483.81, signal_zero_mv = 910.64, signal_mv = 483.81, kick_mv = 445.02 | rbl_one_fast: at least 100 mV<br>rbl_one_fast_bias_low: at least 100 mV<br>rbl_zero_fast: at least 100 mV<br>rbl_zero_fast_bias_high: at least 100 mV<br>rbl_signal_fast: at least 100 mV | pass | `rbl_fast --corner fs_hot_bias_high` |
| Delay-line bias, tap 1 and tap 2 | fs_hot_bias_high | 1.4 V | rbl_lv | signal_one_mv = 421.9, signal_zero_mv = 956.69, signal_mv = 421.9, kick_mv = 352.71 | rbl_one_lv: at least 100 mV<br>rbl_one_lv_bias_low: at least 100 mV<br>rbl_zero_lv: at least 100 mV<br>rbl_zero_lv_bias_high: at least 100 mV<br>rbl_signal_lv: at least 100 mV | pass | `rbl_lv --corner fs_hot_bias_high` |

## Misses

- ff_passives_high, 1.98 V, offset (sense latch): offset_mean (offset_mv = 70.867)

## Bias override

The bias corners set ibias in their params. signoff writes those as .param lines both before and after the deck, and ngspice takes the last, so a corner's value replaces the 10 uA default of benches/read_path.spice. The target checks this in the decks as run:

- ss_cold_bias_low: `.param ibias=9e-06` is the last ibias line of build/corners/crossings/ss_cold_bias_low/access/spec/access/ss_cold_bias_low/run.sp, after the deck's own `.param ibias = 10u`.
- fs_hot_bias_high: `.param ibias=1.1e-05` is the last ibias line of build/corners/crossings/fs_hot_bias_high/rbl_fast/spec/rbl_fast/fs_hot_bias_high/run.sp, after the deck's own `.param ibias = 10u`.
