# dingo-bank datasheet

dingo-bank is a 256-bit static RAM macro on SKY130, organised as 16 words of 16 bits. Each bit
is an 8T cell: a 6T storage core with a two-transistor read stack on its own read bitline, so
reads never disturb the stored value and the storage core is sized for hold, write and
retention margin alone. One word is one row, so no cell is ever half-selected. The macro runs
from one supply pin in two modes that differ only in sense timing, and needs a 10 uA bias
current from outside. A sequencer written in SystemVerilog takes the command at the rising
clock edge and times precharge, wordline and sense enable for the high half of the cycle.

Every figure here comes from one `.ci/run` on a clean clone of commit d2f9293 on 2026-12-26,
which ran the whole sign-off (SIGNOFF PASS), unless a plot or a paragraph names another run.

## Block diagram

```
 clk reset_n enable write address[3:0] data_in[15:0] mode
   |
 [sequencer] -- precharge_n, read_enable, write_enable, sense_start, mode_q, address_q, data_q
   |
   +--> [row decoder] --rwl[15:0], wwl[15:0]--> 16 x [column] --> data_out[15:0]
   +--> [delay line]  --sense_enable----------> 16 x [column]
                         ^ ibias
        [reference]   --vref------------------> 16 x [column]

 column = 16 bitcells + read-bitline precharge + write driver + sense latch
```

The read bitline (rbl) of each column is precharged to vdd between reads. A selected cell that
stores a 0 discharges it, and one that stores a 1 leaves it high. The StrongARM sense latch
compares rbl with vref, a resistive tap near 0.7 vdd, when the delay line fires sense_enable.
The delay line has two taps, tap 1 for fast mode and tap 2 for low-voltage mode, and mode_q
chooses between them. The reference holds a MIM bypass capacitor against the kick of 16 latches
firing together, and each latch samples vref onto its own node so that its own kick is common
mode.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clk | in | The rising edge latches the command and starts an access |
| reset_n | in | Active-low reset of the sequencer; clears the access enables asynchronously |
| enable | in | High for an access in this cycle |
| write | in | High for a write, low for a read |
| address[3:0] | in | Word address |
| data_in[15:0] | in | Write data |
| mode | in | 0 for fast mode, 1 for low-voltage mode; loaded during reset and at each access |
| data_out[15:0] | out | Read data, held until the next read |
| ibias | in | Delay-line bias, 10 uA nominal sunk into the macro, 9 to 11 uA allowed |
| vdd, vss | supply | One supply for the array, the periphery and the reference |

## Operating modes

| Mode | mode pin | Supply | Clock | Sense enable from |
|---|---|---|---|---|
| Fast | 0 | 1.62 to 1.98 V | up to 50 MHz | tap 1 |
| Low voltage | 1 | 1.4 to 1.6 V | up to 10 MHz | tap 2 |

The results below are judged from -40 to 125 C at the tt, ss, ff, sf and fs corners. mode_q,
the sequencer's copy of the mode pin, must be 1 whenever vdd is below 1.62 V. Note that mode_q
loads only at a rising edge while reset_n is low or at a rising edge that starts an access, and
holds through idle cycles. So after mode is set to 1, one access or one rising edge with
reset_n low must pass before the supply falls below 1.62 V. For example, a system that enters
low-voltage mode from reset holds reset_n low with mode at 1 over a rising edge, and its first
read after the release already uses tap 2.

## Operation

A command is sampled at the rising clock edge. For a read the sequencer releases precharge and
raises read_enable and sense_start for the high half of the cycle. The address reaches the row
decoder first, and the decoder's own enable is delayed by a replica of the address path, so
no stale row fires while the address settles. The selected read wordline (rwl) rises, rbl falls
for each stored 0, and sense_enable fires after the tap delay. data_out changes a little under
4 ns after the edge at 1.62 V in fast mode, and holds until the next read. At the falling edge
the wordline drops and precharge returns.

For a write the sequencer loads data_q from data_in and raises write_enable for the high half
of the cycle. The write drivers follow data_q, and the write wordline (wwl) of the addressed row
is high while write_enable is. The read bitlines stay precharged during a write. data_q loads
only on writes, so the write bitlines stay still while a read is sensed.

```
                read A              write B             idle
clk           __/~~~~~~~~~\_________/~~~~~~~~~\_________/~~~~~~~~~\_______
enable        ~~~~~~~~~~~~~~~~~~~~~~~~~~~\________________________________
write         _______/~~~~~~~~~~~~~~~~~~~\________________________________
address       ===A===X=========B=========X================================
data_in       =======X========DB=========X================================
precharge_n   __/~~~~~~~~~\_______________________________________________
read_enable   __/~~~~~~~~~\_______________________________________________
rwl[A]        ____/~~~~~~~~\______________________________________________
sense_enable  _______/~~~~~\______________________________________________
write_enable  ______________________/~~~~~~~~~\___________________________
wwl[B]        ________________________/~~~~~~~~\__________________________
data_out      =========X word A ==========================================
                |<-tA->|
```

tA is the read access from the clock pin to data_out, at most 4 ns at 1.62 V in fast mode.
The inputs are sampled at the rising edge. The sequencer's flow times them as changing no
earlier than the falling edge and settling by three quarters of the period, so they must be
stable over the last quarter period before the rising edge (5 ns at 50 MHz, 25 ns at 10 MHz)
and through the high phase after it. Setup and hold times inside that window were not
characterised separately.

### Reset

reset_n clears precharge_n, read_enable, write_enable and sense_start at once, without waiting
for a clock edge. address_q and data_q clear at the next rising edge while reset_n is low, and
mode_q loads the mode pin at that edge. None of the sequencer's registers has an asynchronous
reset, so at power-up reset_n must be held low over at least one rising clock edge before the
outputs are known. A reset in the middle of a write leaves the word being written undefined,
because its write was cut short, and leaves every other word unchanged. A reset in the middle of
a read leaves every word unchanged, and data_out is undefined until the next read.

## Bias

The delay line takes its bias from the ibias pin, which sinks 10 uA nominal. The taps scale
with this current, and the macro meets every row with ibias anywhere from 9 to 11 uA: the rows
on the ends of that range are in the results below.

## Real-number model

rtl/dingo_bank_model.sv is a real-number model of the macro for the chip's own logic
simulation. Module dingo_bank_model has the macro's logic pins (supply and ibias are
parameters) and runs in Icarus Verilog with rtl/sequencer.sv:

```
iverilog -g2012 -o chip.vvp rtl/sequencer.sv rtl/dingo_bank_model.sv your_testbench.sv
```

Its defaults describe the typical corner at 27 C and 1.8 V in fast mode. A parameter set for
another corner, temperature or supply comes from the model bench, which runs the blocks there
and writes the whole set as a parameter override list, parameters.svh, into each model run's
folder (`signoff sim signoff/dingo_bank.toml model --corner ss --at temp=-40`, or
`make model-march` for every corner and temperature). Each read of the model prints its data, its access time
and its smallest read margin. The model keeps the read bitline, leakage, reference, latch
offset and resolve time as equations, so a weak read is slow and a read below the offset
returns the wrong bit, as the circuit would.

Two of its simplifications are on the optimistic side. The latch offset spread comes from
Pelgrom's law on the input pair alone, about half of the circuit's own (2.68 mV against 5.26 mV from the offset bench), and a
stored 0 pulls the modelled rbl lower than the circuit does: at sense enable at fs, 125 C and
1.62 V the model bench's model put it at 0.19 V, and the extracted column in rbl_fast at about
0.38 V (vref less the 756 mV signal of a 0), both in the CI run named above. The model's marches therefore show larger margins than the
transistor rows above.

## Results

Worst is the worst over the row's corners and temperatures. Mismatch rows use 30 samples at
each corner with fixed seeds. The storage-core rows are judged on the schematic cell. Every row
that holds a column simulates the extracted drawn column with the schematic decoder, delay line
and reference, and the sequencer's routed delays (fast Liberty at ff, slow at the others).

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| Checkerboard march and inverse, fast mode 50 MHz, typical | 0 errors | 0 errors | tt | macro on transistors, extracted columns |
| The same at every corner | 0 errors | 0 errors | all corners, -40 and 125 C | macro on transistors, extracted columns |
| The same, low-voltage mode 10 MHz | 0 errors | 0 errors | all corners, -40 and 125 C | macro on transistors, extracted columns |
| Read access, clock at the macro pin to data_out, 1.62 V | at most 4 ns | 3.81 ns | ss, -40 C | extracted column |
| Read access with ibias at 9 uA, 1.62 V | at most 4 ns | 3.93 ns | ss, -40 C | extracted column |
| Sense latch offset, sigma | at most 8 mV | 5.26 mV | ff, 125 C | extracted column |
| Sense latch offset, sigma, stretch | at most 5 mV | 5.26 mV, missed | ff, 125 C | extracted column |
| Sense latch offset, mean, kick included | within 60 mV | -6.5 mV | fs, 125 C | extracted column |
| rbl signal at sense enable, 15 worst-case leakers, fast mode | at least 100 mV | 487 mV | sf, 125 C | extracted column |
| rbl signal at sense enable, 15 worst-case leakers, low-voltage mode | at least 100 mV | 425 mV | sf, 125 C | extracted column |
| rbl signal of a 1 / a 0, fast mode | at least 100 mV | 487 / 756 mV | sf 125 C / fs 125 C | extracted column |
| rbl signal of a 1 / a 0, low-voltage mode | at least 100 mV | 425 / 878 mV | sf 125 C / fs 125 C | extracted column |
| rbl signal of a 1 with ibias at 9 uA, fast / low-voltage mode | at least 100 mV | 480 / 427 mV | sf, 125 C | extracted column |
| rbl signal of a 0 with ibias at 11 uA, fast / low-voltage mode | at least 100 mV | 559 / 799 mV | fs, 125 C | extracted column |
| Write-bitline swing while data_in changes during reads, fast / low-voltage mode | at most 100 mV | 53 / 46 mV | ff -40 C / sf -40 C | extracted column |
| First read after a change to low-voltage mode without reset, errors / tap error | 0 errors / at most 0.1 ns | 0 / 0.026 ns | ss and ff, -40 and 125 C | extracted column |
| Words read back after a reset in the middle of a write to another word | 0 errors | 0 | ss and ff, -40 and 125 C | extracted column |
| Each wordline at its own address only | 0 errors | 0 | all corners, -40 and 125 C | schematic decoder |
| Access-enable margin at the low-voltage supply | at least 0 ns | 0.180 ns | ff, 125 C, 1.6 V | schematic decoder |
| Hold SNM at 1.4 V, q low, mean / sigma | mean at least 180 mV | 516.1 / 12.2 mV | sf -40 C / sf -40 C | schematic cell |
| Hold SNM at 1.4 V, q high, mean / sigma | mean at least 180 mV | 518.0 / 8.9 mV | sf -40 C / fs 125 C | schematic cell |
| Write margin at 1.4 V, write 0, mean / sigma | mean at least 200 mV | 326.1 / 14.4 mV | fs 125 C / ss 125 C | schematic cell |
| Write margin at 1.4 V, write 1, mean / sigma | mean at least 200 mV | 324.6 / 14.4 mV | fs 125 C / sf 125 C | schematic cell |
| Data retention voltage, q low, mean / sigma, stretch | mean at most 500 mV | 342.5 / 23.9 mV | sf -40 C / fs -40 C | schematic cell |
| Data retention voltage, q high, mean / sigma, stretch | mean at most 500 mV | 345.2 / 23.6 mV | sf -40 C / fs -40 C | schematic cell |
| Supply current of the transistors, alternating read and write at 50 MHz, 1.8 V, 27 C, divider included | at most 250 uA | 184.9 uA | tt | macro on transistors, extracted columns |
| Model read access against the extracted column | within 15 % | 1.3 % (2.121 against 2.094 ns) | ff, 125 C | model and extracted column |
| Model march in both modes at the corner's own parameters | 0 errors | 0 | all corners, -40 and 125 C | model |
| Sequencer bench around the array model | 0 failures | 0 | | RTL in Icarus |
| Sequencer reset test, unknown outputs | 0 outputs | 0 | | RTL in Icarus |
| Sequencer, worst setup / hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.192 / 0.151 ns | ff_n40C_1v95 | routed sequencer |
| Sequencer, routing violations | 0 | 0 | | routed sequencer |
| Sequencer, lead of the enables over address_q at 1.4 V | at most 0.17 ns | -0.104 ns (they trail) | ss_100C_1v40 | routed sequencer |
| Sequencer current, 50 MHz, tt_025C_1v80 | reported | 58.9 uA | | routed sequencer, power report |
| Column area | reported | 659.7 um2 (6.0 by 109.95 um) | | drawn column |

### Margins at five sigma

Each margin takes the worst mean and the worst sigma over the corners and temperatures of the
same run. A read margin takes the smallest signal of each data value, ibias ends included, less
the largest mean latch offset and five sigmas of the read path and the latch combined. The read
path's own spread comes from 30 samples at fs, 125 C (3.3 and 71.9 mV for a 1 and a 0 in fast
mode, 2.5 and 36.7 mV in low-voltage mode).

| Margin | Bound | Figure |
|---|---|---|
| Hold SNM, q low / q high, mean minus five sigma | at least 180 mV | 455.4 / 473.6 mV |
| Write margin, write 0 / write 1, mean minus five sigma | at least 200 mV | 254.3 / 252.5 mV |
| Retention voltage, q low / q high, mean plus five sigma, stretch | at most 500 mV | 462.2 / 463.3 mV |
| Read margin of a 1 / a 0, fast mode | at least 0 mV | 442.6 / 192.3 mV |
| Read margin of a 1 / a 0, low-voltage mode | at least 0 mV | 389.5 / 607.5 mV |
| Access-enable margin less the enables' lead at 1.4 V | at least 0 ns | 0.284 ns |

### Area

The column is drawn: 6.0 um wide and 109.95 um tall (659.7 um2), with the sense latch at the
bottom, the write driver, the 16 bitcells and the precharge at the top. Sixteen columns abutted
at the 6.0 um pitch take 96 um by 110 um, about 0.011 mm2. The routed sequencer is 62.9 um
square at 20 % utilisation (746 um2 of cells), which leaves room for its pins on two edges. The
decoder, delay line and reference are not drawn, so the macro's own outline is not fixed yet.

![Drawn column](column_layout.png)

### Supply current

At 1.8 V, 27 C and the typical corner, with read and write alternating at 50 MHz and
checkerboard data, the transistors of the macro (extracted columns) draw 184.9 uA and the routed sequencer
58.9 uA from its power report, 243.8 uA in all against the limit of 250 uA. The divider
draws 20 uA of it at any clock rate. The delay-line bias comes into the ibias pin from outside
and is not in the figure.

## Plots

The read below is the slowest of the access bench's three reads at ss, -40 C, 1.62 V, on the
extracted column with the schematic periphery. Column 0 and column 1 read opposite values, so
the figure shows the read bitline of a 1 and of a 0 against vref. The rbl of the 1 drops by
the latch's kick when sense_enable fires, which the mean offset includes.

![Read at the slowest corner](read_worst_corner.png)

The hold butterfly at 1.4 V of the schematic cell at sf, -40 C, where the hold SNM is smallest,
has 30 mismatch samples, with the sample of the smallest lobe drawn bold.

![Hold butterfly at 1.4 V](butterfly_1v4.png)

The sense latch offset of 30 mismatch samples on the extracted column at ff, 125 C, where the
sigma is largest.

![Sense latch offset](offset_histogram.png)

The bitcell's hold SNM, write margin and retention voltage against cell ratio and pull-up ratio
are in the cell-sizing notes.

![Cell ratio sweep](cell_sizing_cell_ratio.png)

![Pull-up ratio sweep](cell_sizing_pull_up_ratio.png)

The model's read access against supply at three temperatures, at the slow and typical corners
in both modes, from `make model-march` (doc/model_march.md names its run). The low-voltage mode
runs at 10 MHz, so its longer access is within its 50 ns high phase.

![Model access against supply and temperature](model_access.png)

The three plots of this section are drawn by `python3 -m dingo.datasheet_plots`, which runs
`signoff sim` on a copy of the sign-off configuration and names its run in each caption (about
3.5 CPU-minutes). They are not taken from the CI run of the table above, and their figures agree
with it: 3.81 ns access, 5.26 mV offset sigma and 516.1 mV mean hold SNM with q low.
