# dingo-bank datasheet

dingo-bank is a 256-bit static RAM macro on SKY130, organised as 16 words of 16 bits. Each bit
is an 8T cell: a 6T storage core with a two-transistor read stack on its own read bitline, so
reads never disturb the stored value and the storage core is sized for hold, write and
retention margin alone. One word is one row, so no cell is ever half-selected. The macro runs
from one supply pin in two modes that differ only in sense timing, and needs a 10 uA bias
current from outside. A sequencer written in SystemVerilog takes the command at the rising
clock edge and times precharge, wordline and sense enable for the high half of the cycle.

Every figure here comes from one `.ci/run` on a clean clone of commit c090199 on 2026-12-27,
which ran the whole sign-off (SIGNOFF PASS), unless a plot or a paragraph names another run.

## Block diagram

```
 clk reset_n enable write address[3:0] data_in[15:0] mode sleep
   |
 [sequencer] -- precharge_n, read_enable, write_enable, sense_start, mode_q, address_q, data_q
   |
   +--> [row decoder] --rwl[15:0], wwl[15:0]--> 16 x [column] --> data_out[15:0]
   +--> [delay line]  --sense_enable----------> 16 x [column]
                         ^ ibias
        [reference]   --vref------------------> 16 x [column]
        [standby]     --vdd_switched to the periphery, clamps on wordlines and data_out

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
| reset_n | in | Active-low reset of the sequencer; clears the access enables at once and ends at a falling clock edge |
| enable | in | High for an access in this cycle |
| write | in | High for a write, low for a read |
| address[3:0] | in | Word address |
| data_in[15:0] | in | Write data |
| mode | in | 0 for fast mode, 1 for low-voltage mode; loaded during reset or standby and at each access |
| sleep | in | 1 for standby, which keeps the data and cuts the periphery; 0 for operation |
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
loads only at a rising edge while reset_n is low or sleep is high, or at a rising edge that
starts an access, and holds through idle cycles. So after mode is set to 1, one access or one
rising edge in reset or standby must pass before the supply falls below 1.62 V. For example, a system that enters
low-voltage mode from reset holds reset_n low with mode at 1 over a rising edge, and its first
read after the release already uses tap 2.

## Operation

A command is sampled at the rising clock edge. For a read the sequencer releases precharge and
raises read_enable and sense_start for the high half of the cycle. The address passes a latch
that is open while the clock is low, so it reaches the row decoder before the edge, and the
decoder's own enable is delayed by a replica of the address path, so no stale row fires. The selected read wordline (rwl) rises, rbl falls
for each stored 0, and sense_enable fires after the tap delay. data_out changes about 3.1 ns
after the edge at 1.62 V in fast mode at the slow corner, and holds until the next read. At the falling edge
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
earlier than half a period after the rising edge and settling by a quarter period before the
next one, so they must be stable from a quarter period before the rising edge (5 ns at 50 MHz,
25 ns at 10 MHz) to the falling edge after it. Within that window the routed sequencer needs
the setup and hold below at its pins (static timing with a 5 % derate, from the flow bench).

| Pins | Setup / hold, fast mode, ss_n40C_1v60 | ss at 1.40 V | ff_n40C_1v95 | ff at 1.65 V |
|---|---|---|---|---|
| enable, write | 2.12 / -0.03 ns | 4.01 / -0.05 ns | 0.56 / 0.00 ns | 0.78 / 0.00 ns |
| address | 0.34 / 1.24 ns | 0.75 / 2.16 ns | 0.00 / 0.38 ns | 0.00 / 0.52 ns |
| data_in | 0.17 / 0.30 ns | 0.45 / 0.57 ns | 0.01 / 0.09 ns | 0.02 / 0.13 ns |
| mode | 1.01 / -0.27 ns | 2.08 / -0.41 ns | 0.21 / -0.09 ns | 0.31 / -0.11 ns |

The address is held for longer than the other pins, because its latch closes behind a buffered
copy of the clock, which keeps the address still until both enables have fallen.

### Reset

reset_n low clears precharge_n, read_enable, write_enable and sense_start at once, without
waiting for a clock edge, and mode_q loads the mode pin at every rising edge while reset_n is
low. The RTL does the same with reset_n low from time 0, so a chip simulation that starts in
reset sees these four outputs low at once and mode_q and data_q known after the first rising
edge. The reset ends at the first falling clock edge after reset_n rises, so the first command is
taken at the next rising edge when reset_n rises while the clock is high, and one rising edge
later when it rises while the clock is low. A release right at a falling edge may take either.
A reset in the middle of a write leaves the word being written undefined, because its write was
cut short, and leaves every other word unchanged. A reset in the middle of a read leaves every
word unchanged, and data_out is undefined until the next read. data_q clears at each rising edge
while the reset holds, and address_q follows the address pins while the clock is low.

## Bias

The delay line takes its bias from the ibias pin, which sinks 10 uA nominal. The taps scale
with this current, and the macro meets every row with ibias anywhere from 9 to 11 uA: the rows
on the ends of that range are in the results below.

## Power states

Besides accessing, the macro can sit idle (enable low, here with the clock stopped) or in
standby (sleep high). The currents below are from vdd alone. The ibias source sits on a rail of
its own in every bench, so its own 9 to 11 uA come on top when idle, and in standby as the
second condition below says.

### Idle

With the clock stopped and enable low after an access, the macro draws the divider's current
and the leakage of the periphery and the array. The idle figures are averaged over 500 ns from
100 ns after the last of four writes, on the whole macro with extracted columns.

| Corner | Supplies (vdd, vdd_lv) | Idle from vdd | Idle from vdd_lv |
|---|---|---|---|
| tt, 27 C | 1.8, 1.5 V | 20.2 uA | 16.8 uA |
| tt, 125 C | 1.8, 1.5 V | 25.7 uA | 20.3 uA |
| ss, 125 C | 1.62, 1.4 V | 16.9 uA | 14.5 uA |
| ff, 125 C | 1.98, 1.6 V | 76.5 uA | 46.0 uA |
| sf, 125 C | 1.62, 1.4 V | 19.0 uA | 16.0 uA |
| fs, 125 C | 1.62, 1.4 V | 35.6 uA | 28.9 uA |

At 27 C nearly all of it is the divider's current. The rest is leakage of the array and the
periphery, which grows fastest at ff and 125 C.

### Standby

While sleep is high the macro takes no command. A header cuts the supply of the decoder, the
delay line, the control buffers and the columns' latches and write drivers (vdd_switched) within
about 40 ns, clamps hold every wordline, every data_out and the precharge enable low, the divider's
foot opens and vref rests at vdd, and the ibias pin is held at ground. The array keeps its data
from vdd anywhere from 1.4 to 1.98 V. The figures are averaged over 500 ns from 2 us after sleep
rises, with the clock stopped, on the same runs as the idle figures. At 27 C the dead periphery
still discharges slowly at that time, so the 27 C figures are upper bounds.

| Corner | Supplies (vdd, vdd_lv) | Standby from vdd | Standby from vdd_lv | Bound from vdd_lv |
|---|---|---|---|---|
| tt, 27 C | 1.8, 1.5 V | 0.030 uA | 0.028 uA | at most 0.1 uA |
| tt, 125 C | 1.8, 1.5 V | 1.06 uA | 0.79 uA | |
| ss, 125 C | 1.62, 1.4 V | 0.29 uA | 0.24 uA | |
| ff, 125 C | 1.98, 1.6 V | 4.59 uA | 3.03 uA | at most 4 uA |
| sf, 125 C | 1.62, 1.4 V | 0.23 uA | 0.19 uA | |
| fs, 125 C | 1.62, 1.4 V | 3.30 uA | 2.72 uA | |

Nearly all of the hot figure is the hold leakage of the array's 256 cells. The bounds apply
from vdd_lv, where a store kept alive sleeps.

The standby figures hold under three conditions that a chip must meet or budget for:

- The clock is stopped. The sequencer keeps clocking its data and mode flops while sleep is
  high, and that current is not characterised.
- The ibias source is off, or its current is counted. The pin is clamped to ground in standby,
  so a source that stays on sends its whole current (9 to 11 uA) into the clamp.
- The sequencer stays on vdd in standby. Its leakage is taken from the flow's power report,
  0.21 nA at tt_025C_1v80 and 466 nA at ff_100C_1v65, the hottest Liberty corner at
  the low-voltage supply. The kit's Liberty stops at 100 C, so the 125 C sum below understates
  that share.

| Sum with the sequencer's leakage | Bound | Figure |
|---|---|---|
| ff, 125 C, 1.6 V (sequencer at ff_100C_1v65) | at most 4 uA | 3.49 uA |
| tt, 27 C, 1.5 V (sequencer at tt_025C_1v80) | at most 0.1 uA | 0.028 uA |

data_out is low while sleep is high and is undefined after sleep falls until the first read.

### Wake

The first access may start 0.5 us after sleep falls. vref comes back from vdd in that time
(at most 5.0 mV from its level before sleep at the first read), and the first reads of
all-0 and all-1 words were right at every corner at -40 and 125 C in both modes, and at the
corners where a 0 and a 1 read closest to failing (fs, 125 C with 11 uA of bias; sf, 125 C and
ss, -40 C with 9 uA). mode may change while sleep is high, and mode_q loads it at every rising
edge while sleep is high. sleep ends like a reset, at the first falling clock edge after it
falls.

### Power-up

Hold reset_n low from the start of the supply ramp over at least one rising clock edge after
vdd is in range, and start the first access at least 0.5 us after vdd reaches its range. Ramps
from 0 V over 0.1 us and over 10 us were run, each with the first accesses writing and reading
words of 0s and of 1s, at fs, 125 C with 11 uA and at ss, -40 C with 9 uA, in both modes, with 0
errors.

### Moving between the modes' supplies

An idle macro keeps its data while vdd moves between the fast and the low-voltage range, as
long as mode is 1 before vdd falls below 1.62 V. The keep-alive bench loads mode at 1 in reset,
stops the clock, lowers vdd from 1.98 to 1.4 V at 1 V/us, holds it there for 200 ns, raises it
back at the same slew, and reads every word of the rig's two columns in fast mode 0.5 us after
the supply stops. At ss and ff at -40 and 125 C no word was lost and no wordline rose above
0.3 mV.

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
Pelgrom's law on the input pair alone, about half of the circuit's own (2.68 mV against 5.71 mV
from the offset bench), and a stored 0 pulls the modelled rbl down about twice as fast as the
extracted column does (the review of the built specification, D5, which is still open). The
model's marches therefore show larger margins than the transistor rows above.

## Results

Worst is the worst over the row's corners and temperatures. Mismatch rows use 30 samples at
each corner with fixed seeds. The storage-core rows are judged on the schematic cell. Every row
that holds a column simulates the extracted drawn column with the schematic decoder, delay line,
reference and standby block, and the sequencer's routed delays (fast Liberty at ff, slow at the
others).

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| Checkerboard march and inverse, fast mode 50 MHz, typical | 0 errors | 0 errors | tt | macro on transistors, extracted columns |
| The same at every corner | 0 errors | 0 errors | all corners, -40 and 125 C | macro on transistors, extracted columns |
| The same, low-voltage mode 10 MHz | 0 errors | 0 errors | all corners, -40 and 125 C | macro on transistors, extracted columns |
| Read access, clock at the macro pin to data_out, 1.62 V | at most 4 ns | 3.08 ns | ss, -40 C | extracted column |
| Read access with ibias at 9 uA, 1.62 V | at most 4 ns | 3.20 ns | ss, -40 C | extracted column |
| Read access with ibias at 9 uA, 1.62 V, mean / sigma of 30 mismatch samples | mean at most 4 ns | 3.184 / 0.027 ns | ss, -40 C | extracted column |
| Sense latch offset, sigma | at most 8 mV | 5.71 mV | ff, 125 C | extracted column |
| Sense latch offset, sigma, stretch | at most 5 mV | 5.71 mV, missed | ff, 125 C | extracted column |
| Sense latch offset, mean, kick included | within 60 mV | -5.6 mV | fs, 125 C | extracted column |
| rbl signal at sense enable, 15 worst-case leakers, fast mode | at least 100 mV | 490 mV | sf, 125 C | extracted column |
| rbl signal at sense enable, 15 worst-case leakers, low-voltage mode | at least 100 mV | 424 mV | sf, -40 C | extracted column |
| rbl signal of a 1 / a 0, fast mode | at least 100 mV | 490 / 833 mV | sf 125 C / fs 125 C | extracted column |
| rbl signal of a 1 / a 0, low-voltage mode | at least 100 mV | 424 / 943 mV | sf -40 C / fs 125 C | extracted column |
| rbl signal of a 1 with ibias at 9 uA, fast / low-voltage mode | at least 100 mV | 496 / 428 mV | sf, 125 C | extracted column |
| rbl signal of a 0 with ibias at 11 uA, fast / low-voltage mode | at least 100 mV | 666 / 906 mV | fs, 125 C | extracted column |
| Write-bitline swing while data_in changes during reads, fast / low-voltage mode | at most 100 mV | 53 / 47 mV | ff -40 C / sf -40 C | extracted column |
| First read after a change to low-voltage mode without reset, errors / tap error | 0 errors / at most 0.1 ns | 0 / 0.019 ns | ss and ff, -40 and 125 C | extracted column |
| Words read back after a reset in the middle of a write to another word | 0 errors | 0 | ss and ff, -40 and 125 C | extracted column |
| Each wordline at its own address only | 0 errors | 0 | all corners, -40 and 125 C | schematic decoder |
| Access-enable margin at the low-voltage supply | at least 0 ns | 0.180 ns | ff, 125 C, 1.6 V | schematic decoder |
| Words read back after standby and 0.5 us of wake, fast / low-voltage mode | 0 errors | 0 / 0 | all corners, -40 and 125 C | extracted column |
| First reads after 0.5 us of wake at the tightest corners, both modes | 0 errors | 0 | fs 125 C 11 uA, sf 125 C 9 uA, ss -40 C 9 uA | extracted column |
| First writes and reads after power-up, 0.1 and 10 us ramps, both modes | 0 errors | 0 | fs 125 C 11 uA, ss -40 C 9 uA | extracted column |
| Words read back after vdd moves from 1.98 to 1.4 V and back while idle | 0 errors | 0 | ss and ff, -40 and 125 C | extracted column |
| Standby current from vdd_lv | at most 4 uA | 3.03 uA | ff, 125 C | macro on transistors, extracted columns |
| Standby current from vdd_lv, 27 C | at most 0.1 uA | 0.028 uA | tt | macro on transistors, extracted columns |
| Hold SNM at 1.4 V, q low, mean / sigma | mean at least 180 mV | 516.1 / 12.2 mV | sf -40 C / sf -40 C | schematic cell |
| Hold SNM at 1.4 V, q high, mean / sigma | mean at least 180 mV | 518.0 / 8.9 mV | sf -40 C / fs 125 C | schematic cell |
| Write margin at 1.4 V, write 0, mean / sigma | mean at least 200 mV | 326.1 / 14.4 mV | fs 125 C / ss 125 C | schematic cell |
| Write margin at 1.4 V, write 1, mean / sigma | mean at least 200 mV | 324.6 / 14.4 mV | fs 125 C / sf 125 C | schematic cell |
| Data retention voltage, q low, mean / sigma, stretch | mean at most 500 mV | 342.5 / 23.9 mV | sf -40 C / fs -40 C | schematic cell |
| Data retention voltage, q high, mean / sigma, stretch | mean at most 500 mV | 345.2 / 23.6 mV | sf -40 C / fs -40 C | schematic cell |
| Supply current of the transistors, alternating read and write at 50 MHz, 1.8 V, 27 C, divider included | at most 250 uA | 185.9 uA | tt | macro on transistors, extracted columns |
| Model read access against the extracted column, fast mode | within 15 % | 1.6 % (1.895 against 1.866 ns) | ff, 125 C | model and extracted column |
| Model march in both modes at the corner's own parameters | 0 errors | 0 | all corners, -40 and 125 C | model |
| Sequencer bench around the array model | 0 failures | 0 | | RTL in Icarus |
| Sequencer reset test, unknown outputs | 0 outputs | 0 | | RTL in Icarus |
| Routed sequencer with the flow's SDF, reset and sleep released in both clock phases | 0 failures | 0 | ss_n40C_1v60, ss_n40C_1v40, ff_n40C_1v95 | routed sequencer in Icarus |
| Sequencer, worst setup / hold slack over every check session, 5 % derate | at least 0 ns | 0.040 / 0.151 ns | ss_n40C_1v40 / ff_n40C_1v95 | routed sequencer |
| Sequencer, setup / hold slack of the clk path group | at least 0 ns | 0.697 / 0.263 ns | | routed sequencer |
| Sequencer, setup / hold slack of the clock-gating checks | at least 0 ns | 3.570 / 0.238 ns | | routed sequencer |
| Sequencer, phase outputs against 1.5 ns of clock to output, fast mode | at least 0 ns | 0.181 ns | ss_n40C_1v60, ss_100C_1v60 | routed sequencer |
| Sequencer, address_q after the enables fall, inputs moving at the falling edge | at least 0 ns | 0.124 ns | ff_n40C_1v95 | routed sequencer |
| Sequencer, routing violations | 0 | 0 | | routed sequencer |
| Sequencer current, 50 MHz, tt_025C_1v80 | reported | 55.1 uA | | routed sequencer, power report |
| Column area | reported | 659.7 um2 (6.0 by 109.95 um) | | drawn column |

### Margins at five sigma

Each margin takes the worst mean and the worst sigma over the corners and temperatures of the
same run. A read margin takes the smallest signal of each data value, ibias ends included, less
the largest mean latch offset and five sigmas of the read path and the latch combined. The read
path's own spread comes from 30 samples where each value's signal is smallest: a 1 at sf, 125 C
with 9 uA (4.4 mV in fast mode, 3.7 mV in low-voltage mode) and a 0 at fs, 125 C with 11 uA
(84.6 and 23.8 mV).

| Margin | Bound | Figure |
|---|---|---|
| Hold SNM, q low / q high, mean minus five sigma | at least 180 mV | 455.4 / 473.6 mV |
| Write margin, write 0 / write 1, mean minus five sigma | at least 200 mV | 254.3 / 252.5 mV |
| Retention voltage, q low / q high, mean plus five sigma, stretch | at most 500 mV | 462.2 / 463.3 mV |
| Read access at ss, -40 C, 1.62 V, 9 uA, mean plus five sigma | at most 4 ns | 3.32 ns |
| Read margin of a 1 / a 0, fast mode | at least 0 mV | 448.4 / 235.9 mV |
| Read margin of a 1 / a 0, low-voltage mode | at least 0 mV | 384.2 / 777.8 mV |
| Supply current of the transistors plus the routed sequencer | at most 250 uA | 241.1 uA |
| Standby current from vdd_lv plus the sequencer's leakage, ff, 125 C / tt, 27 C | at most 4 / 0.1 uA | 3.49 / 0.028 uA |

The goal that held the access enable's margin against the enables' lead at 1.4 V reads 24.3 ns,
because address_q now settles while the clock is low and the enables trail it by most of the low
phase; it no longer measures a race and is kept as printed.

### Area

The column is drawn: 6.0 um wide and 109.95 um tall (659.7 um2), with the sense latch at the
bottom, the write driver, the 16 bitcells and the precharge at the top. Sixteen columns abutted
at the 6.0 um pitch take 96 um by 110 um, about 0.011 mm2. The routed sequencer is 61.9 um
square with 921 um2 of cells, buffers and taps included (27 % of its core), which leaves room
for its pins on two edges. The decoder, delay line and reference are not drawn, so the
macro's own outline is not fixed yet.

![Drawn column](column_layout.png)

### Supply current

At 1.8 V, 27 C and the typical corner, with read and write alternating at 50 MHz and
checkerboard data, the transistors of the macro (extracted columns) draw 185.9 uA and the
routed sequencer 55.1 uA from its power report, 241.1 uA in all against the limit of 250 uA.
The divider draws a constant share of it. The delay-line bias comes into the ibias pin from
outside and is not in the figure.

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
4 CPU-minutes). They are not taken from the CI run of the table above. Their figures are 3.05 ns
for the slowest read, against 3.08 ns from the access bench, whose coarser step cap adds 24 ps
here, 5.71 mV of offset sigma and 516.1 mV of mean hold SNM with q low, as in the table.
