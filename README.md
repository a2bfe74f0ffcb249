# dingo-bank

dingo-bank is a 256-bit SRAM macro on SKY130, organised as 16 words of 16 bits, for the
calibration and fault-log store of an automotive sensor-interface chip. It is built from 8T cells,
a 6T storage core plus a two-transistor read stack on a single-ended read bitline (rbl), so the
storage core is sized for hold margin, write margin and retention alone. Each word is one row, and
no cell is ever half-selected. The macro must read and write with zero bit errors from -40 to
125 C at every corner in two modes from one supply pin:

| Mode | Supply | Clock | mode pin |
|---|---|---|---|
| Fast | 1.62 to 1.98 V | 50 MHz | 0 |
| Low voltage (LV) | 1.4 to 1.6 V | 10 MHz | 1 |

Only the sense timing differs between the modes. mode must be 1 before vdd falls below 1.62 V.

A sleep pin puts the macro in standby for the long idle stretches of a keep-alive rail. The
periphery's supply is then cut by a header, the reference divider and the delay-line bias carry
no current, the wordlines are clamped low, and the array keeps its data from vdd anywhere from
1.4 to 1.98 V. The first access may start 0.5 us after sleep falls.

The datasheet for a chip team that integrates the macro, with its pins, timing, bias, results
and plots, is doc/datasheet.md.

## Block diagram

```
 clk reset_n enable write address[3:0] data_in[15:0] mode sleep
   |
 [sequencer, SystemVerilog, in ngspice through d_cosim] -- bridges and transistor buffers
   | precharge_n  read_enable  write_enable  address_q[3:0]  data_q[15:0]  sense_start  mode_q
   v
 [row_decoder] --rwl[15:0], wwl[15:0]--> 16 x [column] --> data_out[15:0]
 [delay_line]  --sense_enable---------> 16 x [column]      (ibias, 9 to 11 uA, from outside)
 [reference]   --vref-----------------> 16 x [column]
 [standby]     --vdd_switched, clamps--> decoder, delay line, buffers, latches, write drivers
 column = 16 x [bitcell] + [precharge] + [write_driver] + [sense_latch]
```

Every analog block is a hand-written SPICE subcircuit in cells/, on the kit's nfet_01v8 and
pfet_01v8 (with res_high_po and cap_mim_m3_1 in the reference). The sequencer is in rtl/ and runs
inside every macro testbench through ngspice's d_cosim with Verilator. Each of its outputs takes
its own clock-to-output delay from the routed sequencer, from the fast Liberty at the ff corner
and from the slow Liberty at the others. rtl/dingo_bank_model.sv is a real-number model of the
whole macro, whose parameters come from block runs at each corner.

The column is drawn by layout/column.py under the kit's ordinary logic rules, 6.0 um wide and
about 110 um tall: the sense latch with its common-centroid input pair at the bottom, the write
driver, sixteen bitcells and the precharge at the top. Every bench that holds a column simulates
its extraction, with the schematic decoder, delay line and reference driving it.

![Drawn column](doc/column_layout.png)

The macro holds no feedback amplifier and no self-biased block. The delay line takes its bias
from the ibias pin and the reference is a passive divider, so no stability or start-up run
applies.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | Rising edge latches the command and starts an access |
| reset_n | in | Active-low reset; clears the access enables at once and ends at a falling clock edge |
| enable | in | Access in this cycle when high |
| write | in | Write when high, read when low |
| address[3:0] | in | Word address |
| data_in[15:0] | in | Write data |
| data_out[15:0] | out | Read data, held until the next read |
| mode | in | 0 fast mode, 1 LV mode, loaded during reset and at every access |
| sleep | in | 1 puts the macro in standby, holding its data; 0 for operation |
| ibias | in | Delay-line bias, 10 uA nominal sunk into the macro, 9 to 11 uA allowed |
| vdd, vss | supply | One supply for array, periphery and reference |

## Results

Figures from one `.ci/run` on a clean clone of commit c090199 (2026-12-27), which ran
`signoff run signoff/column.toml` (SIGNOFF PASS) and `signoff run signoff/dingo_bank.toml -j 8`
(SIGNOFF PASS). Every bench that holds a column simulated the extracted drawn column, with the
schematic decoder, delay line, reference, standby block and bridge buffers around it, and the
sequencer's routed delays. The storage-core rows are on the schematic cell, as the specification
asks. Worst means the worst over the row's corners and temperatures; mismatch rows use 30
samples a corner with fixed seeds. The one stretch row that is missed, offset_sigma_stretch, is
printed and listed on signoff/pending.

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| macro_typical: march, checkerboard and inverse, fast mode | 0 errors | 0 errors | tt | macro, extracted columns |
| macro_fast: the same at every corner | 0 errors | 0 errors | all corners, -40 and 125 C | macro, extracted columns |
| macro_lv: the same, low-voltage mode, 10 MHz | 0 errors | 0 errors | all corners, -40 and 125 C | macro, extracted columns |
| access_time, clock to data out at 1.62 V | at most 4 ns | 3.08 ns | ss, -40 C | extracted column |
| offset_sigma, sense latch | at most 8 mV | 5.71 mV | ff, 125 C | extracted column |
| offset_sigma_stretch | at most 5 mV (stretch) | 5.71 mV, missed, listed | ff, 125 C | extracted column |
| rbl_signal_fast, 15 worst-case leakers | at least 100 mV | 490 mV | sf, 125 C | extracted column |
| rbl_signal_lv, 15 worst-case leakers | at least 100 mV | 424 mV | sf, -40 C | extracted column |
| hold SNM at 1.4 V, q low, mean / sigma | mean at least 180 mV | 516.1 / 12.2 mV | sf -40 C / sf -40 C | schematic cell |
| hold SNM at 1.4 V, q high, mean / sigma | mean at least 180 mV | 518.0 / 8.9 mV | sf -40 C / fs 125 C | schematic cell |
| write margin at 1.4 V, write 0, mean / sigma | mean at least 200 mV | 326.1 / 14.4 mV | fs 125 C / ss 125 C | schematic cell |
| write margin at 1.4 V, write 1, mean / sigma | mean at least 200 mV | 324.6 / 14.4 mV | fs 125 C / sf 125 C | schematic cell |
| retention voltage, q low, mean / sigma | mean at most 500 mV (stretch) | 342.5 / 23.9 mV | sf -40 C / fs -40 C | schematic cell |
| retention voltage, q high, mean / sigma | mean at most 500 mV (stretch) | 345.2 / 23.6 mV | sf -40 C / fs -40 C | schematic cell |
| supply_current, read and write at 50 MHz, 1.8 V, 27 C, transistors | at most 250 uA | 185.9 uA | tt | macro, extracted columns |
| model_access, model against the extracted column, fast mode | within 15 % | 1.6 % (model 1.895 ns, column 1.866 ns) | ff, 125 C | model and extracted column |
| logic_bench, sequencer around the array model | 0 failures | 0 | | Icarus, RTL |
| logic_reset, unknown outputs after reset | 0 outputs | 0 | | Icarus, RTL |
| flow_setup_slack / flow_hold_slack, 5 % derate, every check session | at least 0 ns | 0.040 / 0.151 ns | ss_n40C_1v40 / ff_n40C_1v95 | routed sequencer |
| flow_violations | 0 | 0 | | routed sequencer |
| column_area | reported | 659.7 um2 (6.0 by 109.95 um) | | drawn column |

The project's own rows, in the same run:

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| offset_mean, kick included | within 60 mV | -5.6 mV | fs, 125 C | extracted column |
| rbl_one_fast / rbl_zero_fast, each data value | at least 100 mV | 490 / 833 mV | sf 125 C / fs 125 C | extracted column |
| rbl_one_lv / rbl_zero_lv | at least 100 mV | 424 / 943 mV | sf -40 C / fs 125 C | extracted column |
| access_time_bias_low, ibias 9 uA | at most 4 ns | 3.20 ns | ss, -40 C | extracted column |
| access_time_mismatch_mean / _sigma, 9 uA, 30 samples | mean at most 4 ns | 3.184 / 0.027 ns | ss, -40 C | extracted column |
| rbl_one_fast_bias_low / rbl_one_lv_bias_low, ibias 9 uA | at least 100 mV | 496 / 428 mV | sf, 125 C | extracted column |
| rbl_zero_fast_bias_high / rbl_zero_lv_bias_high, ibias 11 uA | at least 100 mV | 666 / 906 mV | fs, 125 C | extracted column |
| write_bitline_swing_fast / _lv, data_in changing during reads | at most 100 mV | 53 / 47 mV | ff -40 C / sf -40 C | extracted column |
| mode_change_errors / mode_change_tap | 0 errors / at most 0.1 ns | 0 / 0.019 ns | ss and ff, -40 and 125 C | extracted column |
| reset_write_errors | 0 errors | 0 | ss and ff, -40 and 125 C | extracted column |
| decoder_onehot_errors | 0 errors | 0 | all corners, -40 and 125 C | schematic decoder |
| model_march_errors, the model's march in both modes | 0 errors | 0 | all corners, -40 and 125 C | model |
| decoder_enable_margin, at the low-voltage supply | at least 0 ns | 0.180 ns | ff, 125 C, 1.6 V | schematic decoder |
| idle_current_fast / _lv, clock stopped, from vdd / vdd_lv | reported | 76.5 / 46.0 uA | ff, 125 C | macro, extracted columns |
| idle_current_fast_typical / _lv_typical | reported | 20.2 / 16.8 uA | tt, 27 C | macro, extracted columns |
| standby_current_fast, from vdd | reported | 4.59 uA | ff, 125 C, 1.98 V | macro, extracted columns |
| standby_current_lv, from vdd_lv | at most 4 uA | 3.03 uA | ff, 125 C, 1.6 V | macro, extracted columns |
| standby_current_lv_typical | at most 0.1 uA | 0.028 uA | tt, 27 C, 1.5 V | macro, extracted columns |
| standby_hold_fast / _lv, words read after standby and 0.5 us of wake | 0 errors | 0 / 0 | all corners, -40 and 125 C | extracted column |
| wake_vref_error_fast / _lv, vref at the first read after wake | reported | 4.98 / 4.27 mV | ss, 125 C | extracted column |
| wake_zero, wake_one, wake_cold, each mode | 0 errors | 0 | fs 125 C 11 uA, sf 125 C 9 uA, ss -40 C 9 uA | extracted column |
| power_up_zero / power_up_cold, each mode, 0.1 and 10 us ramps | 0 errors | 0 | fs 125 C 11 uA, ss -40 C 9 uA | extracted column |
| keep_alive_errors, vdd from 1.98 to 1.4 V and back while idle | 0 errors | 0 | ss and ff, -40 and 125 C | extracted column |
| logic_gates, routed netlist with the flow's SDF | 0 failures | 0 | ss_n40C_1v60, ss_n40C_1v40, ff_n40C_1v95 | routed sequencer in Icarus |
| flow_setup_slack_clk / flow_hold_slack_clk | at least 0 ns | 0.697 / 0.263 ns | | routed sequencer |
| flow_setup_slack_gating / flow_hold_slack_gating | at least 0 ns | 3.570 / 0.238 ns | | routed sequencer |
| flow_address_lead / flow_address_after_read_enable | at least 0 ns | 4.659 / 0.413 ns | | routed sequencer |
| flow_write_data_lag / flow_address_after_write_enable | at least 0 ns | 0.040 / 0.151 ns | | routed sequencer |
| flow_mode_lag | at least 0 ns | 0.052 ns | | routed sequencer |
| flow_phase_budget, phase outputs against 1.5 ns | at least 0 ns | 0.181 ns | ss_n40C_1v60, ss_100C_1v60 | routed sequencer |
| flow_enable_fall_margin | at least 0 ns | 0.124 ns | ff_n40C_1v95 | routed sequencer |
| flow_enable_lead_lv, enables ahead of address_q at 1.4 V | at most 0.17 ns | -24.079 ns (the enables trail) | 1.4 V, slow Liberty | routed sequencer |
| flow_sequencer_current, 50 MHz, tt_025C_1v80 | reported | 55.1 uA | | routed sequencer, power report |
| flow_sequencer_leakage_tt / _ff | reported | 0.21 / 466.0 nA | tt_025C_1v80 / ff_100C_1v65 | routed sequencer, power report |
| column_zero_development (signoff/column.toml), rwl to vref - 100 mV | at most 0.4 ns | 0.14 ns | ss | extracted column alone |

Margins and sums, each from the goals of the same run. The margins take the worst mean with the
worst sigma over corners and temperatures. The read margins take the smallest signal of each data
value, ibias ends included, less the largest mean latch offset and five sigmas of the read path
(30 samples where each value's signal is smallest, a 1 at sf, 125 C and 9 uA, a 0 at fs, 125 C
and 11 uA: 4.4 and 84.6 mV in fast mode, 3.7 and 23.8 mV in low-voltage mode) and the latch
combined.

| Goal | Bound | Figure |
|---|---|---|
| Hold SNM, q low / q high, mean minus five sigma | at least 180 mV | 455.4 / 473.6 mV |
| Write margin, write 0 / write 1, mean minus five sigma | at least 200 mV | 254.3 / 252.5 mV |
| Retention voltage, q low / q high, mean plus five sigma | 500 mV stretch | 462.2 / 463.3 mV, met |
| Read access, mean plus five sigma, ss, -40 C, 9 uA (design review D2) | at most 4 ns | 3.32 ns |
| Read margin of a 1 / a 0, fast mode | at least 0 mV | 448.4 / 235.9 mV |
| Read margin of a 1 / a 0, low-voltage mode | at least 0 mV | 384.2 / 777.8 mV |
| Macro current, transistors plus routed sequencer (design review R10) | at most 250 uA | 241.1 uA |
| Standby from vdd_lv plus the sequencer's leakage, ff, 125 C, 1.6 V | at most 4 uA | 3.49 uA |
| The same at tt, 27 C, 1.5 V | at most 0.1 uA | 0.028 uA |
| Access-enable margin less the enables' lead (second review S5) | at least 0 ns | 24.3 ns, no longer a race (see below) |

The standby figures hold with the clock stopped and the ibias source off or counted apart, and
the hot sum takes the sequencer's leakage from the kit's Liberty at 100 C, as the datasheet
says; each of these is an open case of the review of the power states (P1, P2 and P4 in
doc/design_review.rst). The access-enable goal reads 24.3 ns because address_q now settles
while the clock is low, so the enables trail it by most of the low phase.

The planted faults are caught in the same run: predecoder_alias by decoder_onehot_errors,
delay_tap_capacitor_moved, the tap-1 capacitor of the delay line tied to the tap-2 node, by the
model's march at fs, 125 C, mode_load_access_only, mode_q loaded only at an access, by
logic_bench, and reset_in_latch_enable, reset put back into the phase latches' enable, by
logic_gates. The drawn column's own fault, data_via_dropped, a via dropped in the drawn write
driver, is caught by LVS of the column. The drawn column is clean in the kit's KLayout deck and
in Magic's full rules and matches its schematic in netgen. The crossings of the specification's
ranges, both ibias ends among them, are in doc/crossings.md, the cell-sizing sweeps in
doc/cell_sizing.md and the model's marches over temperature in doc/model_march.md; each names
its own run, made on earlier circuits. The datasheet's plots name their own run, on commit
aba6edc, whose circuits, benches and sequencer are those of c090199. The commits after c090199
change only documents.

## Running it

The project needs the `signoff` command (the project's sign-off tool, installed on the machine
image), ngspice 45 with XSPICE, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenSTA, the
OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and Python 3 with
the packages in requirements.txt. `.ci/run` installs the rest.

The main job is the checkerboard march on the whole macro in fast mode at the typical corner and
27 C. `make march` builds what it needs (about 2 minutes the first time, most of it the
sequencer's flow), then runs the march on one core in about 12 minutes (12.5 minutes and
742 CPU-s after the CI run of b1ec095). signoff prints its table
only at the end, so the command prints a line at each tenth of the simulated run:

```
make march
```

```
macro_fast at tt, 27 C: building the netlist and the extracted column
macro_fast at tt, 27 C: simulated 130 of 1308 ns
...
macro_fast at tt, 27 C: simulated 1177 of 1308 ns
row macro_typical, met on the schematic: 0 errors (at most 0) at tt temp=27.0
```

The columns in this run are the extracted drawing, and the decoder, delay line, reference and
standby block are schematics.

`make test` runs the pytest suite and then the whole sign-off of the drawn column and of the
macro. It takes close to an hour on 8 cores: 53.6 minutes and 398 CPU-minutes in the run named
above, inside the 400 CPU-minutes but over the 50 minutes that a CI run may take.
doc/design_notes.md gives each bench's cost.

```
make test
```

Three longer sweeps run by hand and write their results, misses included, into doc/:
`make cell-sizing` sweeps the bitcell against cell ratio and pull-up ratio (doc/cell_sizing.md,
about 2 CPU-minutes), `make crossings` runs each block's shortest bench at the crossings of
the specification's ranges and at both ends of the ibias range (doc/crossings.md, about 23
CPU-minutes), and `make model-march` runs March C- and the checkerboard march on the real-number
model at every corner from -40 to 125 C in 15 C steps (doc/model_march.md and
doc/model_access.png, about 45 CPU-minutes). `$PYTHON_EXE layout/plot_column.py` redraws
doc/column_layout.png from the GDS, and `python3 -m dingo.datasheet_plots` the datasheet's read,
butterfly and offset plots.

The sequencer goes through the stock OpenROAD flow on sky130hd with `bash flow/run.sh`, which
also rewrites build/flow/sequencer_timing.spice. The macro runs read the committed copy,
cells/sequencer_timing.spice, and the sign-off checks that the two are equal.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the open list in signoff/pending, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the column, periphery and dingo_bank levels above them |
| layout/ | The column's gdstk script and the generator of its picture; `make` writes build/gds/column.gds |
| rtl/ | Sequencer, its d_cosim wrapper, and the real-number model of the macro |
| flow/ | The sequencer's OpenROAD flow script, its configuration, SDC and timing scripts |
| benches/ | ngspice testbenches, one a bench of the sign-off configurations, the model bench's decks, the sequencer's Icarus testbenches, and the crossings configuration |
| dingo/ | SNM, write-trip and retention searches, run after the cell benches, the model bench and its marches, the cell-sizing and crossings sweeps, and the datasheet plots |
| tests/ | pytest tests of the searches, stimulus generators and their output in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Sign-off configurations of the macro and of the drawn column, the locked limits and the open list |
| doc/ | Datasheet, design review, design notes, cell sizing, crossings, model marches and the plots |
