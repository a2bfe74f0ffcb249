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

The datasheet for a chip team that integrates the macro, with its pins, timing, bias, results
and plots, is doc/datasheet.md.

## Block diagram

```
 clk reset_n enable write address[3:0] data_in[15:0] mode
   |
 [sequencer, SystemVerilog, in ngspice through d_cosim] -- bridges and transistor buffers
   | precharge_n  read_enable  write_enable  address_q[3:0]  data_q[15:0]  sense_start  mode_q
   v
 [row_decoder] --rwl[15:0], wwl[15:0]--> 16 x [column] --> data_out[15:0]
 [delay_line]  --sense_enable---------> 16 x [column]      (ibias, 9 to 11 uA, from outside)
 [reference]   --vref-----------------> 16 x [column]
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
| reset_n | in | Asynchronous reset of the sequencer's enables, active low |
| enable | in | Access in this cycle when high |
| write | in | Write when high, read when low |
| address[3:0] | in | Word address |
| data_in[15:0] | in | Write data |
| data_out[15:0] | out | Read data, held until the next read |
| mode | in | 0 fast mode, 1 LV mode, loaded during reset and at every access |
| ibias | in | Delay-line bias, 10 uA nominal sunk into the macro, 9 to 11 uA allowed |
| vdd, vss | supply | One supply for array, periphery and reference |

## Results

Figures from one `.ci/run` on a clean clone of commit d2f9293 (2026-12-26), which ran
`signoff run signoff/column.toml` (SIGNOFF PASS) and `signoff run signoff/dingo_bank.toml -j 8`
(SIGNOFF PASS). Every bench that holds a column simulated the extracted drawn column, with the
schematic decoder, delay line, reference and bridge buffers around it, and the sequencer's
routed delays. The storage-core rows are on the schematic cell, as the specification asks.
Worst means the worst over the row's corners and temperatures; mismatch rows use 30 samples a
corner with fixed seeds. The one stretch row that is missed, offset_sigma_stretch, is printed and
listed on signoff/pending.

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| macro_typical: march, checkerboard and inverse, fast mode | 0 errors | 0 errors | tt | macro, extracted columns |
| macro_fast: the same at every corner | 0 errors | 0 errors | all corners, -40 and 125 C | macro, extracted columns |
| macro_lv: the same, low-voltage mode, 10 MHz | 0 errors | 0 errors | all corners, -40 and 125 C | macro, extracted columns |
| access_time, clock to data out at 1.62 V | at most 4 ns | 3.81 ns | ss, -40 C | extracted column |
| offset_sigma, sense latch | at most 8 mV | 5.26 mV | ff, 125 C | extracted column |
| offset_sigma_stretch | at most 5 mV (stretch) | 5.26 mV, missed, listed | ff, 125 C | extracted column |
| rbl_signal_fast, 15 worst-case leakers | at least 100 mV | 487 mV | sf, 125 C | extracted column |
| rbl_signal_lv, 15 worst-case leakers | at least 100 mV | 425 mV | sf, 125 C | extracted column |
| hold SNM at 1.4 V, q low, mean / sigma | mean at least 180 mV | 516.1 / 12.2 mV | sf -40 C / sf -40 C | schematic cell |
| hold SNM at 1.4 V, q high, mean / sigma | mean at least 180 mV | 518.0 / 8.9 mV | sf -40 C / fs 125 C | schematic cell |
| write margin at 1.4 V, write 0, mean / sigma | mean at least 200 mV | 326.1 / 14.4 mV | fs 125 C / ss 125 C | schematic cell |
| write margin at 1.4 V, write 1, mean / sigma | mean at least 200 mV | 324.6 / 14.4 mV | fs 125 C / sf 125 C | schematic cell |
| retention voltage, q low, mean / sigma | mean at most 500 mV (stretch) | 342.5 / 23.9 mV | sf -40 C / fs -40 C | schematic cell |
| retention voltage, q high, mean / sigma | mean at most 500 mV (stretch) | 345.2 / 23.6 mV | sf -40 C / fs -40 C | schematic cell |
| supply_current, read and write at 50 MHz, 1.8 V, 27 C, transistors | at most 250 uA | 184.9 uA | tt | macro, extracted columns |
| model_access, model against the extracted column | within 15 % | 1.3 % (model 2.121 ns, column 2.094 ns) | ff, 125 C | model and extracted column |
| logic_bench, sequencer around the array model | 0 failures | 0 | | Icarus, RTL |
| logic_reset, unknown outputs after reset | 0 outputs | 0 | | Icarus, RTL |
| flow_setup_slack / flow_hold_slack, 5 % derate | at least 0 ns | 0.192 / 0.151 ns | ff_n40C_1v95, both | routed sequencer |
| flow_violations | 0 | 0 | | routed sequencer |
| column_area | reported | 659.7 um2 (6.0 by 109.95 um) | | drawn column |

The project's own rows, in the same run:

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| offset_mean, kick included | within 60 mV | -6.5 mV | fs, 125 C | extracted column |
| rbl_one_fast / rbl_zero_fast, each data value | at least 100 mV | 487 / 756 mV | sf 125 C / fs 125 C | extracted column |
| rbl_one_lv / rbl_zero_lv | at least 100 mV | 425 / 878 mV | sf 125 C / fs 125 C | extracted column |
| access_time_bias_low, ibias 9 uA | at most 4 ns | 3.93 ns | ss, -40 C | extracted column |
| rbl_one_fast_bias_low / rbl_one_lv_bias_low, ibias 9 uA | at least 100 mV | 480 / 427 mV | sf, 125 C | extracted column |
| rbl_zero_fast_bias_high / rbl_zero_lv_bias_high, ibias 11 uA | at least 100 mV | 559 / 799 mV | fs, 125 C | extracted column |
| write_bitline_swing_fast / _lv, data_in changing during reads | at most 100 mV | 53 / 46 mV | ff -40 C / sf -40 C | extracted column |
| mode_change_errors / mode_change_tap | 0 errors / at most 0.1 ns | 0 / 0.026 ns | ss and ff, -40 and 125 C | extracted column |
| reset_write_errors | 0 errors | 0 | ss and ff, -40 and 125 C | extracted column |
| decoder_onehot_errors | 0 errors | 0 | all corners, -40 and 125 C | schematic decoder |
| model_march_errors, the model's march in both modes | 0 errors | 0 | all corners, -40 and 125 C | model |
| decoder_enable_margin, at the low-voltage supply | at least 0 ns | 0.180 ns | ff, 125 C, 1.6 V | schematic decoder |
| flow_enable_lead_lv, enables ahead of address_q at 1.4 V | at most 0.17 ns | -0.104 ns (the enables trail) | ss_100C_1v40 | routed sequencer |
| flow_sequencer_current, 50 MHz, tt_025C_1v80 | reported | 58.9 uA | | routed sequencer, power report |
| column_zero_development (signoff/column.toml), rwl to vref - 100 mV | at most 0.4 ns | 0.14 ns | ss | extracted column alone |

Margins and sums, each from the goals of the same run. The margins take the worst mean with the
worst sigma over corners and temperatures. The read margins take the smallest signal of each data
value, ibias ends included, less the largest mean latch offset and five sigmas of the read path
(30 samples at fs, 125 C: 3.3 and 71.9 mV for a 1 and a 0 in fast mode, 2.5 and 36.7 mV in
low-voltage mode) and the latch combined.

| Goal | Bound | Figure |
|---|---|---|
| Hold SNM, q low / q high, mean minus five sigma | at least 180 mV | 455.4 / 473.6 mV |
| Write margin, write 0 / write 1, mean minus five sigma | at least 200 mV | 254.3 / 252.5 mV |
| Retention voltage, q low / q high, mean plus five sigma | 500 mV stretch | 462.2 / 463.3 mV, met |
| Read margin of a 1 / a 0, fast mode | at least 0 mV | 442.6 / 192.3 mV |
| Read margin of a 1 / a 0, low-voltage mode | at least 0 mV | 389.5 / 607.5 mV |
| Macro current, transistors plus routed sequencer (design review R10) | at most 250 uA | 243.8 uA |
| Access-enable margin less the enables' lead (second review S5) | at least 0 ns | 0.284 ns |

The planted faults are caught in the same run: predecoder_alias by decoder_onehot_errors (32
wrong wordline levels at every corner), delay_tap_capacitor_moved, the tap-1 capacitor of the
delay line tied to the tap-2 node, by the model's march at fs, 125 C (288 wrong bits), and
mode_load_access_only, mode_q loaded only at an access, by logic_bench (21 failures). The drawn
column's own fault, data_via_dropped, a via dropped in the drawn write driver, is caught by LVS
of the column. The drawn column is clean in the kit's KLayout deck and in Magic's full rules and
matches its schematic in netgen (163 devices, 40 ports). The crossings of the specification's
ranges, both ibias ends among them, are in doc/crossings.md, the cell-sizing sweeps in
doc/cell_sizing.md and the model's marches over temperature in doc/model_march.md. The commits
after d2f9293 change only the model-march script's job count, the plot generator's captions, the wording of
signoff/pending, one rewrapped comment in cells/periphery.spice, and documents and plots made by runs that each document names.

## Running it

The project needs the `signoff` command (the project's sign-off tool, installed on the machine
image), ngspice 45 with XSPICE, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenSTA, the
OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and Python 3 with
the packages in requirements.txt. `.ci/run` installs the rest.

The main job, the checkerboard march on the whole macro in fast mode at the typical corner:

```
make && signoff sim signoff/dingo_bank.toml macro_fast --corner tt -j 3
```

The tests, the pytest suite and then the whole sign-off of the drawn column and of the macro:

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
