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
inside every macro testbench through ngspice's d_cosim with Verilator.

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

Figures from one `signoff run signoff/dingo_bank.toml -j 6` of 2026-12-25 on the circuits of commit
2d321a7, all on the schematic (the column is not drawn yet, so rows the specification takes from
the extracted column are schematic figures here). Worst means the worst over the row's corners
and temperatures; mismatch rows use 30 samples a corner with fixed seeds.

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| macro_typical: march, checkerboard and inverse, fast mode | 0 errors | 0 errors | tt | schematic macro |
| macro_fast: the same at every corner | 0 errors | 0 errors | all corners, -40 and 125 C | schematic macro |
| macro_lv: the same, low-voltage mode, 10 MHz | 0 errors | 0 errors | all corners, -40 and 125 C | schematic macro |
| access_time, clock to data out at 1.62 V | at most 4 ns | 3.56 ns | ss, -40 C | schematic column |
| offset_sigma, sense latch | at most 8 mV | 5.58 mV | ff, 125 C | schematic column |
| offset_sigma_stretch | at most 5 mV (stretch) | 5.58 mV, missed | ff, 125 C | schematic column |
| offset_mean (project row) | within 60 mV | 35.1 mV | ff, 125 C | schematic column |
| rbl_signal_fast, 15 worst-case leakers | at least 100 mV | 486 mV | sf, 125 C | schematic column |
| rbl_signal_lv, 15 worst-case leakers | at least 100 mV | 430 mV | ss, -40 C | schematic column |
| hold SNM at 1.4 V, q low, mean / sigma | mean at least 180 mV | 504.9 / 15.2 mV | sf -40 C / ss -40 C | schematic cell |
| hold SNM at 1.4 V, q high, mean / sigma | mean at least 180 mV | 507.0 / 10.3 mV | sf -40 C / fs -40 C | schematic cell |
| write margin at 1.4 V, write 0, mean / sigma | mean at least 200 mV | 388.5 / 14.2 mV | fs 125 C / sf 125 C | schematic cell |
| write margin at 1.4 V, write 1, mean / sigma | mean at least 200 mV | 387.3 / 14.2 mV | fs 125 C / sf 125 C | schematic cell |
| retention voltage, q low, mean / sigma | mean at most 500 mV (stretch) | 384.4 / 34.0 mV | fs 125 C / fs -40 C | schematic cell |
| retention voltage, q high, mean / sigma | mean at most 500 mV (stretch) | 384.3 / 34.0 mV | fs 125 C / fs -40 C | schematic cell |
| supply_current, read and write at 50 MHz, 1.8 V, 27 C | at most 250 uA | 132.2 uA | tt | schematic macro |
| mode_change_errors (project row, second review S1) | 0 errors | 0 errors | ss and ff, -40 and 125 C | schematic macro |
| mode_change_tap (project row) | at most 0.1 ns | 0.029 ns | ff, -40 C | schematic macro |
| reset_write_errors (project row, second review S6) | 0 errors | 0 errors | ss and ff, -40 and 125 C | schematic macro |
| model_access, logic_bench, logic_reset, flow rows | | not built yet, on signoff/pending | | |
| column_area | stretch | not measured, no layout yet | | |

Margins as mean minus five sigma (plus, for retention), each the worst mean with the worst sigma
over corners and temperatures, from the same run's goals:

| Goal | Bound | Figure |
|---|---|---|
| Hold SNM, q low / q high | at least 180 mV | 428.7 / 455.4 mV |
| Write margin, write 0 / write 1 | at least 200 mV | 317.6 / 316.0 mV |
| Retention voltage, q low / q high | 500 mV stretch of the specification | 554.3 / 554.5 mV, stretch missed at five sigma |
| Read margin: smallest rbl signal less the largest mean latch offset (kick included) and five of the largest sigma, fast / LV (project goal, second review S3) | at least 0 mV | 423.0 / 366.8 mV |

The read-margin goals hold the latch offset with its kick only; read-stack and delay-line mismatch
are not in them yet (signoff/pending, read_path_mismatch). The planted fault predecoder_alias is
caught by macro_typical with 128 errors at tt in the same run.

## Running it

The project needs the `signoff` command (the project's sign-off tool, installed on the machine
image), ngspice 45 with XSPICE, Verilator, the sky130A kit under `$PDK_ROOT`, and Python 3 with
the packages in requirements.txt. `.ci/run` installs the rest.

The main job, the checkerboard march on the whole macro in fast mode at the typical corner:

```
make && signoff sim signoff/dingo_bank.toml macro_fast --corner tt -j 3
```

The tests, the pytest suite and then the whole sign-off of the drawn column and of the macro:

```
make test
```

Two longer sweeps run by hand and write their results, misses included, into doc/:
`make cell-sizing` sweeps the bitcell against cell ratio and pull-up ratio (doc/cell_sizing.md,
about 2 CPU-minutes), and `make crossings` runs each block's shortest bench at the crossings of
the specification's ranges and at both ends of the ibias range (doc/crossings.md, about 15
CPU-minutes). `$PYTHON_EXE layout/plot_column.py` redraws doc/column_layout.png from the GDS.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the open list in signoff/pending, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the column, periphery and dingo_bank levels above them |
| layout/ | The column's gdstk script and the generator of its picture; `make` writes build/gds/column.gds |
| rtl/ | Sequencer and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a bench of the sign-off configurations, and the crossings configuration |
| dingo/ | SNM, write-trip and retention searches, run after the cell benches, and the cell-sizing and crossings sweeps |
| tests/ | pytest tests of the searches, stimulus generators and their output in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Sign-off configurations of the macro and of the drawn column, the locked limits and the open list |
| doc/ | Design review, design notes, cell sizing, crossings and the layout picture |
