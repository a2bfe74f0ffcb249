# Model marches

The real-number model in rtl/dingo_bank_model.sv stands for the whole macro in logic simulation.
`dingo_bank_array` keeps the 16 words as bits and turns each read into the voltage of every read
bitline at sense enable. rbl starts at the supply when precharge lets go and droops by the leakage of
15 unselected cells that all hold the value that leaks. For a stored 0 it also discharges by the
read stack's current from the moment rwl is up, with the current taken as piecewise linear in rbl
through its values at the supply, half of it and a quarter of it. At sense enable each column
compares rbl with vref plus its own latch offset, and data_out follows after

    t = t0 + tau * ln(vdd / |rbl - vref - offset|)

where t0 and tau are fitted separately for a rising and a falling output. A weak read therefore
resolves late, and a read whose signal is below the offset gives the wrong bit.
`dingo_bank_model` wraps the project's sequencer and its clock-to-output delays around the array
and prints every read with its data, its access time and its smallest margin.

Every parameter is a real, and the defaults describe the typical corner at 27 C and 1.8 V in fast
mode, so both modules run without overrides. A run at another point overrides them all together:

| Parameter | Unit | Block run that gives it |
|---|---|---|
| clock_to_control_ns, clock_to_sense_start_ns | ns | Periphery with the gate load of 16 columns and the drawn column's wire on rwl0 and sense_enable, one read after reset, clock at the pin to each output of the control buffers |
| decoder_delay_ns | ns | The same run, read_enable to rwl0 |
| tap_fast_ns, tap_lv_ns | ns | The same run, sense_start to sense_enable, in the mode's own run |
| read_current_a, read_current_half_a, read_current_quarter_a | A | Extracted column, rbl held at three levels with rwl0 high |
| leakage_current_a | A | The same column with rwl0 low and every word holding a 0, times 15/16 |
| rbl_capacitance_f | F | The same column, charge of a 1 ns ramp of rbl from the supply to 0 V |
| vref_v | V | Reference with the extracted column on it |
| offset_mean_v | V | Seven-step search on a floating precharged rbl, as in the offset bench, so the kick is included |
| resolve_one_ns, resolve_one_tau_ns, resolve_zero_ns, resolve_zero_tau_ns | ns | Two extracted latches, 30 mV and a rail-to-reference input on each side |
| offset_sigma_v, offset_seed | V, none | Pelgrom's law on the latch input pair, and the seed of the per-column draw |

The model bench (`python3 -m dingo.model` under signoff) runs these blocks at its corner in both
modes, the model's access and checkerboard march, and a one-read deck of the extracted column on
the read-path rig at the same corner. It prints access_error_pct and march_errors.

The offset sigma cannot be measured in a command bench, because its header carries no statistical
models. Pelgrom's law on the 8/0.5 um input pair, with the kit's threshold constant for
nfet_01v8 and its size terms, gives 2.68 mV. The offset bench gave 5.26 mV worst over 30
extracted samples at every corner (Results, in the project overview). The input pair alone leaves
out the regenerative nfets, which the design notes (Column periphery) found to be the larger share,
so the model's spread is about half the circuit's. With read margins of several hundred mV this
moves no read in the marches below.

## Results

These figures come from one run of `python3 -m dingo.model_march` on 2026-12-26, commit
0adb920, working tree copied at 07:23 UTC: the model, with block runs on the extracted column and the schematic
periphery, 43.1 CPU-minutes (8.0 minutes with 6 jobs).
Each point ran the checkerboard and its inverse and March C- at every address, in fast mode at
the corner's vdd with tap 1 at 50 MHz and in low-voltage mode at its vdd_lv with tap 2 at 10 MHz.
Errors are wrong bits. The margin is the smallest |rbl - vref - offset| at sense enable over every
read of the point, and the access time is that of the slowest read, from the clock at the pin to
the last data_out.

No point read a wrong bit. The smallest margin was 416.1 mV at sf, 5 C in low-voltage mode, and the slowest fast-mode access 3.829 ns at ss, -40 C.

Every smallest margin is that of a stored 1, which keeps rbl near the supply, because a
stored 0 has pulled rbl well below vref by sense enable at every point.

### tt

| Temperature (C) | Mode | Supply (V) | Checkerboard errors | March C- errors | Smallest margin (mV) | Access (ns) | Tap (ns) | Offset mean (mV) |
|---|---|---|---|---|---|---|---|---|
| -40 | fast | 1.80 | 0 | 0 | 535.5 | 3.464 | 1.606 | 0.27 |
| -40 | low voltage | 1.50 | 0 | 0 | 447.1 | 5.759 | 2.653 | -1.34 |
| -25 | fast | 1.80 | 0 | 0 | 535.4 | 3.444 | 1.581 | 0.36 |
| -25 | low voltage | 1.50 | 0 | 0 | 447.0 | 5.676 | 2.572 | -1.25 |
| -10 | fast | 1.80 | 0 | 0 | 536.5 | 3.422 | 1.554 | -0.80 |
| -10 | low voltage | 1.50 | 0 | 0 | 448.1 | 5.597 | 2.493 | -2.41 |
| 5 | fast | 1.80 | 0 | 0 | 536.4 | 3.399 | 1.526 | -0.71 |
| 5 | low voltage | 1.50 | 0 | 0 | 448.0 | 5.519 | 2.416 | -2.32 |
| 20 | fast | 1.80 | 0 | 0 | 536.3 | 3.375 | 1.497 | -0.62 |
| 20 | low voltage | 1.50 | 0 | 0 | 447.9 | 5.443 | 2.341 | -2.22 |
| 35 | fast | 1.80 | 0 | 0 | 534.0 | 3.350 | 1.468 | -0.53 |
| 35 | low voltage | 1.50 | 0 | 0 | 447.9 | 5.369 | 2.267 | -2.13 |
| 50 | fast | 1.80 | 0 | 0 | 536.2 | 3.325 | 1.439 | -0.44 |
| 50 | low voltage | 1.50 | 0 | 0 | 449.0 | 5.297 | 2.195 | -3.30 |
| 65 | fast | 1.80 | 0 | 0 | 537.3 | 3.300 | 1.410 | -1.61 |
| 65 | low voltage | 1.50 | 0 | 0 | 448.9 | 5.226 | 2.125 | -3.20 |
| 80 | fast | 1.80 | 0 | 0 | 537.2 | 3.274 | 1.381 | -1.52 |
| 80 | low voltage | 1.50 | 0 | 0 | 448.8 | 5.157 | 2.056 | -3.11 |
| 95 | fast | 1.80 | 0 | 0 | 537.1 | 3.249 | 1.352 | -1.42 |
| 95 | low voltage | 1.50 | 0 | 0 | 448.7 | 5.090 | 1.990 | -3.01 |
| 110 | fast | 1.80 | 0 | 0 | 538.3 | 3.224 | 1.324 | -2.58 |
| 110 | low voltage | 1.50 | 0 | 0 | 449.9 | 5.025 | 1.926 | -4.15 |
| 125 | fast | 1.80 | 0 | 0 | 538.2 | 3.200 | 1.297 | -2.46 |
| 125 | low voltage | 1.50 | 0 | 0 | 449.7 | 4.962 | 1.864 | -4.03 |

### ss

| Temperature (C) | Mode | Supply (V) | Checkerboard errors | March C- errors | Smallest margin (mV) | Access (ns) | Tap (ns) | Offset mean (mV) |
|---|---|---|---|---|---|---|---|---|
| -40 | fast | 1.62 | 0 | 0 | 483.1 | 3.829 | 1.773 | -1.36 |
| -40 | low voltage | 1.40 | 0 | 0 | 418.5 | 6.743 | 3.236 | -2.81 |
| -25 | fast | 1.62 | 0 | 0 | 484.3 | 3.801 | 1.740 | -2.53 |
| -25 | low voltage | 1.40 | 0 | 0 | 418.4 | 6.592 | 3.103 | -2.72 |
| -10 | fast | 1.62 | 0 | 0 | 484.2 | 3.772 | 1.708 | -2.44 |
| -10 | low voltage | 1.40 | 0 | 0 | 418.4 | 6.454 | 2.981 | -2.64 |
| 5 | fast | 1.62 | 0 | 0 | 484.1 | 3.742 | 1.674 | -2.35 |
| 5 | low voltage | 1.40 | 0 | 0 | 418.3 | 6.327 | 2.867 | -2.56 |
| 20 | fast | 1.62 | 0 | 0 | 484.0 | 3.712 | 1.641 | -2.26 |
| 20 | low voltage | 1.40 | 0 | 0 | 419.5 | 6.209 | 2.759 | -3.73 |
| 35 | fast | 1.62 | 0 | 0 | 485.2 | 3.682 | 1.607 | -3.43 |
| 35 | low voltage | 1.40 | 0 | 0 | 419.4 | 6.097 | 2.657 | -3.64 |
| 50 | fast | 1.62 | 0 | 0 | 485.1 | 3.652 | 1.573 | -3.34 |
| 50 | low voltage | 1.40 | 0 | 0 | 419.3 | 5.993 | 2.561 | -3.56 |
| 65 | fast | 1.62 | 0 | 0 | 485.0 | 3.622 | 1.539 | -3.25 |
| 65 | low voltage | 1.40 | 0 | 0 | 420.4 | 5.894 | 2.470 | -4.72 |
| 80 | fast | 1.62 | 0 | 0 | 484.9 | 3.591 | 1.505 | -3.16 |
| 80 | low voltage | 1.40 | 0 | 0 | 420.4 | 5.798 | 2.382 | -4.64 |
| 95 | fast | 1.62 | 0 | 0 | 486.0 | 3.560 | 1.471 | -4.33 |
| 95 | low voltage | 1.40 | 0 | 0 | 420.3 | 5.707 | 2.298 | -4.55 |
| 110 | fast | 1.62 | 0 | 0 | 486.0 | 3.529 | 1.437 | -4.23 |
| 110 | low voltage | 1.40 | 0 | 0 | 420.2 | 5.620 | 2.218 | -4.45 |
| 125 | fast | 1.62 | 0 | 0 | 485.9 | 3.499 | 1.403 | -4.14 |
| 125 | low voltage | 1.40 | 0 | 0 | 421.3 | 5.536 | 2.141 | -5.61 |

### ff

| Temperature (C) | Mode | Supply (V) | Checkerboard errors | March C- errors | Smallest margin (mV) | Access (ns) | Tap (ns) | Offset mean (mV) |
|---|---|---|---|---|---|---|---|---|
| -40 | fast | 1.98 | 0 | 0 | 586.5 | 2.314 | 1.532 | 3.22 |
| -40 | low voltage | 1.60 | 0 | 0 | 475.5 | 3.482 | 2.391 | 0.22 |
| -25 | fast | 1.98 | 0 | 0 | 586.4 | 2.296 | 1.509 | 3.32 |
| -25 | low voltage | 1.60 | 0 | 0 | 475.4 | 3.420 | 2.326 | 0.32 |
| -10 | fast | 1.98 | 0 | 0 | 586.3 | 2.278 | 1.487 | 3.41 |
| -10 | low voltage | 1.60 | 0 | 0 | 475.3 | 3.357 | 2.261 | 0.41 |
| 5 | fast | 1.98 | 0 | 0 | 586.2 | 2.260 | 1.465 | 3.49 |
| 5 | low voltage | 1.60 | 0 | 0 | 476.5 | 3.294 | 2.196 | -0.74 |
| 20 | fast | 1.98 | 0 | 0 | 587.4 | 2.243 | 1.442 | 2.32 |
| 20 | low voltage | 1.60 | 0 | 0 | 476.4 | 3.231 | 2.131 | -0.65 |
| 35 | fast | 1.98 | 0 | 0 | 587.3 | 2.225 | 1.421 | 2.41 |
| 35 | low voltage | 1.60 | 0 | 0 | 476.3 | 3.170 | 2.067 | -0.56 |
| 50 | fast | 1.98 | 0 | 0 | 587.2 | 2.207 | 1.399 | 2.50 |
| 50 | low voltage | 1.60 | 0 | 0 | 476.2 | 3.110 | 2.006 | -0.46 |
| 65 | fast | 1.98 | 0 | 0 | 588.4 | 2.189 | 1.377 | 1.33 |
| 65 | low voltage | 1.60 | 0 | 0 | 477.3 | 3.052 | 1.946 | -1.62 |
| 80 | fast | 1.98 | 0 | 0 | 588.3 | 2.172 | 1.356 | 1.44 |
| 80 | low voltage | 1.60 | 0 | 0 | 477.2 | 2.997 | 1.889 | -1.51 |
| 95 | fast | 1.98 | 0 | 0 | 589.4 | 2.155 | 1.334 | 0.29 |
| 95 | low voltage | 1.60 | 0 | 0 | 477.1 | 2.945 | 1.835 | -1.38 |
| 110 | fast | 1.98 | 0 | 0 | 589.2 | 2.138 | 1.314 | 0.43 |
| 110 | low voltage | 1.60 | 0 | 0 | 478.1 | 2.896 | 1.783 | -2.49 |
| 125 | fast | 1.98 | 0 | 0 | 590.3 | 2.121 | 1.294 | -0.65 |
| 125 | low voltage | 1.60 | 0 | 0 | 477.9 | 2.848 | 1.734 | -2.31 |

### sf

| Temperature (C) | Mode | Supply (V) | Checkerboard errors | March C- errors | Smallest margin (mV) | Access (ns) | Tap (ns) | Offset mean (mV) |
|---|---|---|---|---|---|---|---|---|
| -40 | fast | 1.62 | 0 | 0 | 481.0 | 3.757 | 1.810 | 0.72 |
| -40 | low voltage | 1.40 | 0 | 0 | 416.4 | 6.622 | 3.382 | -0.64 |
| -25 | fast | 1.62 | 0 | 0 | 480.9 | 3.722 | 1.773 | 0.81 |
| -25 | low voltage | 1.40 | 0 | 0 | 416.3 | 6.452 | 3.227 | -0.57 |
| -10 | fast | 1.62 | 0 | 0 | 480.8 | 3.687 | 1.737 | 0.89 |
| -10 | low voltage | 1.40 | 0 | 0 | 416.2 | 6.299 | 3.086 | -0.50 |
| 5 | fast | 1.62 | 0 | 0 | 480.7 | 3.652 | 1.701 | 0.98 |
| 5 | low voltage | 1.40 | 0 | 0 | 416.1 | 6.159 | 2.956 | -0.42 |
| 20 | fast | 1.62 | 0 | 0 | 481.9 | 3.618 | 1.665 | -0.19 |
| 20 | low voltage | 1.40 | 0 | 0 | 417.3 | 6.029 | 2.836 | -1.60 |
| 35 | fast | 1.62 | 0 | 0 | 481.8 | 3.583 | 1.629 | -0.10 |
| 35 | low voltage | 1.40 | 0 | 0 | 417.2 | 5.907 | 2.722 | -1.52 |
| 50 | fast | 1.62 | 0 | 0 | 481.7 | 3.549 | 1.593 | -0.02 |
| 50 | low voltage | 1.40 | 0 | 0 | 417.2 | 5.793 | 2.615 | -1.44 |
| 65 | fast | 1.62 | 0 | 0 | 481.6 | 3.515 | 1.558 | 0.07 |
| 65 | low voltage | 1.40 | 0 | 0 | 417.1 | 5.683 | 2.513 | -1.36 |
| 80 | fast | 1.62 | 0 | 0 | 481.6 | 3.481 | 1.522 | 0.15 |
| 80 | low voltage | 1.40 | 0 | 0 | 417.0 | 5.580 | 2.417 | -1.28 |
| 95 | fast | 1.62 | 0 | 0 | 482.7 | 3.447 | 1.487 | -1.02 |
| 95 | low voltage | 1.40 | 0 | 0 | 418.1 | 5.483 | 2.325 | -2.45 |
| 110 | fast | 1.62 | 0 | 0 | 482.6 | 3.413 | 1.453 | -0.94 |
| 110 | low voltage | 1.40 | 0 | 0 | 418.0 | 5.391 | 2.238 | -2.38 |
| 125 | fast | 1.62 | 0 | 0 | 482.5 | 3.380 | 1.419 | -0.86 |
| 125 | low voltage | 1.40 | 0 | 0 | 417.9 | 5.303 | 2.155 | -2.31 |

### fs

| Temperature (C) | Mode | Supply (V) | Checkerboard errors | March C- errors | Smallest margin (mV) | Access (ns) | Tap (ns) | Offset mean (mV) |
|---|---|---|---|---|---|---|---|---|
| -40 | fast | 1.62 | 0 | 0 | 483.6 | 3.557 | 1.553 | -1.88 |
| -40 | low voltage | 1.40 | 0 | 0 | 419.1 | 6.025 | 2.594 | -3.40 |
| -25 | fast | 1.62 | 0 | 0 | 484.8 | 3.536 | 1.527 | -3.04 |
| -25 | low voltage | 1.40 | 0 | 0 | 419.0 | 5.926 | 2.510 | -3.30 |
| -10 | fast | 1.62 | 0 | 0 | 484.7 | 3.514 | 1.500 | -2.95 |
| -10 | low voltage | 1.40 | 0 | 0 | 418.9 | 5.833 | 2.430 | -3.21 |
| 5 | fast | 1.62 | 0 | 0 | 484.6 | 3.491 | 1.473 | -2.85 |
| 5 | low voltage | 1.40 | 0 | 0 | 418.8 | 5.746 | 2.352 | -3.12 |
| 20 | fast | 1.62 | 0 | 0 | 484.5 | 3.467 | 1.444 | -2.76 |
| 20 | low voltage | 1.40 | 0 | 0 | 420.0 | 5.663 | 2.278 | -4.28 |
| 35 | fast | 1.62 | 0 | 0 | 485.6 | 3.442 | 1.415 | -3.92 |
| 35 | low voltage | 1.40 | 0 | 0 | 419.9 | 5.583 | 2.207 | -4.18 |
| 50 | fast | 1.62 | 0 | 0 | 485.6 | 3.417 | 1.386 | -3.83 |
| 50 | low voltage | 1.40 | 0 | 0 | 419.8 | 5.507 | 2.137 | -4.09 |
| 65 | fast | 1.62 | 0 | 0 | 485.5 | 3.391 | 1.356 | -3.73 |
| 65 | low voltage | 1.40 | 0 | 0 | 421.0 | 5.433 | 2.070 | -5.24 |
| 80 | fast | 1.62 | 0 | 0 | 486.6 | 3.365 | 1.326 | -4.87 |
| 80 | low voltage | 1.40 | 0 | 0 | 420.8 | 5.362 | 2.004 | -5.12 |
| 95 | fast | 1.62 | 0 | 0 | 486.5 | 3.339 | 1.296 | -4.74 |
| 95 | low voltage | 1.40 | 0 | 0 | 420.7 | 5.292 | 1.940 | -4.98 |
| 110 | fast | 1.62 | 0 | 0 | 487.6 | 3.313 | 1.267 | -5.83 |
| 110 | low voltage | 1.40 | 0 | 0 | 421.8 | 5.225 | 1.878 | -6.07 |
| 125 | fast | 1.62 | 0 | 0 | 487.4 | 3.288 | 1.237 | -5.64 |
| 125 | low voltage | 1.40 | 0 | 0 | 421.6 | 5.160 | 1.819 | -5.86 |

## Access against supply

![Model access time against supply](model_access.png)

The plot comes from the same run. Each point is the model at ss and tt with its own block
runs at that supply, in low-voltage mode with tap 2 below 1.62 V and in fast mode with tap 1 from
1.62 V up. The 4 ns limit of the specification holds in fast mode only.

The sweeps ran in build/model_march/tree, a copy of the working tree, so that edits to the
shared tree could not reach a sweep halfway:

    signoff sim build/model_march/march.toml model_march --corner tt,ss,ff,sf,fs --samples 0 -j 6 --out build/model_march/march --at temp=-40,-25,-10,5,20,35,50,65,80,95,110,125
    signoff sim build/model_march/march.toml model_supply --corner tt --samples 0 -j 6 --out build/model_march/supply_1.4 --at vdd=1.4 --at temp=-40,35,125
    signoff sim build/model_march/march.toml model_supply --corner ss --samples 0 -j 6 --out build/model_march/supply_1.5 --at vdd=1.5 --at temp=-40,35,125
    signoff sim build/model_march/march.toml model_supply --corner ss,tt --samples 0 -j 6 --out build/model_march/supply_1.6 --at vdd=1.6 --at temp=-40,35,125
    signoff sim build/model_march/march.toml model_supply --corner tt --samples 0 -j 6 --out build/model_march/supply_1.62 --at vdd=1.62 --at temp=-40,35,125
    signoff sim build/model_march/march.toml model_supply --corner ss --samples 0 -j 6 --out build/model_march/supply_1.8 --at vdd=1.8 --at temp=-40,35,125
    signoff sim build/model_march/march.toml model_supply --corner ss,tt --samples 0 -j 6 --out build/model_march/supply_1.98 --at vdd=1.98 --at temp=-40,35,125
