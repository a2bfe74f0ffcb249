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
 [delay_line]  --sense_enable---------> 16 x [column]      (ibias, 10 uA, from outside)
 [reference]   --vref-----------------> 16 x [column]
 column = 16 x [bitcell] + [precharge] + [write_driver] + [sense_latch]
```

Every analog block is a hand-written SPICE subcircuit in cells/, on the kit's nfet_01v8 and
pfet_01v8 (with res_high_po and cap_mim_m3_1 in the reference). The sequencer is in rtl/ and runs
inside every macro testbench through ngspice's d_cosim with Verilator.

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
| ibias | in | Delay-line bias, 10 uA sunk into the macro |
| vdd, vss | supply | One supply for array, periphery and reference |

## Results

RESULTS_TABLE

## Running it

The project needs the `signoff` command (the project's sign-off tool, installed on the machine
image), ngspice 45 with XSPICE, Verilator, the sky130A kit under `$PDK_ROOT`, and Python 3 with
the packages in requirements.txt. `.ci/run` installs the rest.

The main job, the checkerboard march on the whole macro in fast mode at the typical corner:

```
make && signoff sim signoff/dingo_bank.toml macro_fast --corner tt -j 3
```

The tests, the pytest suite and then the whole sign-off:

```
make test
```

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the open list in signoff/pending, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the column, periphery and dingo_bank levels above them |
| rtl/ | Sequencer and its d_cosim wrapper |
| benches/ | ngspice testbenches, one a bench of signoff/dingo_bank.toml |
| dingo/ | SNM, write-trip and retention searches, run after the cell benches |
| tests/ | pytest tests of the searches, stimulus generators and their output in tests/cases/, planted faults in tests/faults/ |
| signoff/ | Sign-off configuration, the locked limits and the open list |
| doc/ | Design review and design notes |
