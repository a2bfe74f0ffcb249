# Design notes

Each design failure met while building dingo-bank, with its cause and the fix. Figures are from
the schematic unless a note says otherwise, and each names the run that gave it.

## Bitcell and storage-core benches

**DC write sweep found false flips.** A DC sweep of the write bitline can settle on the cell's
metastable branch and report a flip that a real write never makes. The write-trip bench now ramps
the bitline slowly in a transient, and the search takes the bitline voltage in the last sample
before the cell flips.

**Write search misread the bitline at ff and sf, -40 C.** With strong access devices the cell's
own current pulls the bitline pin about 30 mV below its drive, so the search reported in 11 to 25
of 30 samples that the bitline had never been high. The bench now records the drives as well,
and the search checks the starting level and the ramp speed on them.

**A long pull-up raised the retention voltage.** Pull-ups 0.3 or 0.5 um long lose to the
pull-down's leakage when cold at low supply, which raised the retention voltage at sf, -40 C by
120 to 190 mV, and at 0.5 um a third stable point with q close to qb appeared. The pull-ups are
back at minimum length, and the butterfly search ignores a stable point whose nodes are less than
a quarter of the supply apart.

**The retention sweep stopped too high.** At 90 mV two of 30 samples at sf, 125 C were still
bistable and the search failed them, as it must. The sweep now goes down to 30 mV.

**Retention appended to old files on a rerun.** The search caught the doubled sweep. The first
write of each run now starts its file afresh.

**Retention took 3.7 CPU-s a run.** A node step of a 64th of the supply and a 600 mV top brought
it to 2.4 CPU-s, and moved the retention voltage by at most 0.5 mV on 15 compared samples.

**Retention missed its stretch goal with minimum pull-ups.** The goal takes the worst mean
(384 mV at fs, 125 C) plus five times the worst sigma (34 mV at fs, -40 C), which gave 554 mV
against 500 mV with 0.42/0.15 pull-ups, although no single corner exceeded 465 mV. Wider
pull-downs with 0.16 um pull-ups gave a worst mean of 369 mV but a sigma of 38 mV, so about
559 mV, and were not kept. Pull-ups of 0.84/0.17 meet it: at 0.17 um the hot and the cold
retention voltage meet (336 and 339 mV without mismatch), and the larger area cuts the worst
sigma to 24 mV, for 462 and 463 mV at mean plus five sigma. Write margin loses 62 mV of its
five-sigma figure and keeps 55 mV above its bound. These figures come from `signoff sim` runs of
the retention, hold_snm and write_margin benches with 30 samples at every corner and both
temperature ends on the schematic cell, recorded in doc/cell_sizing.md.

## Column periphery

**The latch's kick was one-sided.** When sense_enable fires, the rbl input device takes its channel
charge from the floating rbl while vref, on the bypass capacitor, barely moves. The first latch
showed a mean offset of +170 mV and a sigma of 11 to 13 mV. Each latch now senses against its own
vref_local node, which is fed from the shared tap only while sense_enable is low and carries a
copy of the column side of rbl (16 read-access drains, a precharge drain and the wire), so the
kick is common mode. On the drawn column, with the wider read stack, the copy's gate capacitor
grew from 0.9/1.0 to 2.4/1.0 um, which took the mean offset of the extracted column from -37 mV
to within 1.5 mV of zero at tt, ff 125 C and ss -40 C (offset bench without mismatch).

**The feed switch's turn-off charge moved the mean offset by about 10 mV.** A dummy switch of half
its width on rbl cancels it.

**Offset sigma was 8 to 13 mV.** The input pair went to 4/0.5 um and the regenerative nfets to
2/0.3 um, since about 0.4 of their mismatch reaches the input. The worst sigma was then 5.58 mV
at ff, 125 C (offset bench, 30 samples at each corner and temperature end).

**Offset sigma against the 5 mV stretch, three attempts.** A run with one device group's mismatch
switched off at a time (the kit's mult in its mismatch formula) showed the regenerative nfets
alone at 5.37 mV and the input pair at 3.39 mV at ff, 125 C, with every other group under
0.7 mV. Each attempt ran the offset bench with 30 samples at ff, 125 C, then at every corner and
temperature end for a candidate.

| Attempt | Change | Worst sigma | Other figures | Kept |
|---|---|---|---|---|
| 1 | Regenerative nfets 2/0.3 to 2/0.6 | 6.62 mV at ff, 125 C, schematic column | mean 77.1 mV, over its 60 mV bound | no |
| 2 | Input pair 4/0.5 to 8/0.5 | 4.14 mV at ff, 125 C, schematic column; 5.03 mV with 300 samples on the drawn latch | mean 21.4 mV, access 3.586 against 3.557 ns at ss, -40 C, every rbl signal above 400 mV | yes |
| 3 | Regenerative nfets 2/0.3 to 4/0.3, with the 8/0.5 pair | 3.23 against 4.60 mV at ff, 125 C on a schematic copy of the column | access 3.657 against 3.587 ns at ss, -40 C (3.773 against 3.703 ns at 9 uA), which on the extracted column would leave about 0.09 ns to the 4 ns limit | no |

The wider pair lowers the pair's overdrive, which shrinks the share of the regenerative nfets'
mismatch that reaches the input. Attempt 3 was not kept, because it buys the stretch with access
time, which binds. The sign-off's own sigma on the extracted column is in the README, and the
stretch stays listed where it misses.

**The latch resolved in 567 to 660 ps at ss, -40 C.** The kick lowered the input common mode and
with it the pair's overdrive. About 20 fF on each input halves the kick, and a 4 um tail, wider
SR-latch pfets and a wider output pfet bring the resolve time to 442 ps at ss, 125 C, 1.62 V with
about 100 mV of input. rbl was then about 41 fF, not 25 fF, and a 0 still developed in 175 ps
at ss, -40 C, 1.62 V. On the drawn latch the SR latch's and the core's wiring add about 90 and
50 ps, for 586 ps at ss, 125 C (a resolve deck on the extracted latch).

**The drawn inputs first coupled unevenly to switching nodes.** In the first drawing the mid_rbl
lane ran beside the rbl track (2.15 fF) and vref_local ran beside sense_enable (1.79 fF), which
raised the extracted sigma to 5.04 mV against 4.49 mV on the schematic with 100 samples and moved
the mean by 7 mV. The pair is now one ABBA row with both input gates contacted below it, the mid
lanes run beside static nets (the vdd track and a vdd shield), and the couplings are 0.48 and
0.26 fF, for 4.49 mV with 100 samples.

**A single 4 um tail finger gave 5.01 against 4.60 mV with 300 samples.** It was drawn to match
the schematic's model bin and gained 10 ps, and the tail went back to two 2 um fingers. Fingers
simulate weaker than one device of the same total width in this kit (8/0.5 drawn as two 4/0.5
fingers carries 5.8% less current at a 1 V gate and drain, tt), so the drawn latch is a few per
cent slower than its schematic.

**The offset bench could not pull rbl down from vdd at sf, -40 C.** A minimum bench switch barely
conducts there, and a larger one would load rbl. rbl now starts from the operating point with the
switch closed.

**Trials near the flip had not settled at data_out.** The search reads each decision from the
latch's own output nodes at the end of the trial.

## Drawn column

The column is drawn by layout/column.py at a 6.0 um pitch: the sense latch at the bottom, the
write driver, sixteen bitcell tiles with every other row mirrored so that two rows share an
n-well, and the precharge at the top. Bitlines, data and the supplies run vertically on metal 2
at fixed tracks, wordlines and rails horizontally on metal 1, and sense_enable and vref on
metal 3 across the latch. Every tile carries its own substrate and well taps. `signoff run
signoff/column.toml` checks it in both DRC decks and netgen LVS and simulates the extraction.

**li came too close to the cell's ground contact.** The q gate contact's li sat 0.10 um from the
upper contact of the pull-downs' shared source (li.3 in both decks). That source keeps only the
contact under the vss rail.

**The tile did not follow size changes.** With a wider read device the read stack ran into the
n-well, and with wider access and pull-down devices the rbl contact fell outside its li. The
strip now takes its height from its widest device and each bitline contact its own contact row.
Access and pull-down widths must stay equal, because they share a drain with no room for a
step, and the script asserts it.

**The wider pull-ups broke li spacing under the qb contact.** At 0.84 um a pull-up strip holds two
contact rows, whose li came 0.135 um from the qb gate contact's li below it. The pull-up strip
moved up by 0.04 um.

**The drawn rbl carries more than the schematic's estimate.** The extraction gave 18.5 fF of
wiring on rbl against the 7.5 fF that the schematic carried, 3.1 fF of it to wblb on the
neighbouring metal 2 track. That coupling moves the write bitlines by 20 to 52 mV when rbl falls
or kicks (rows write_bitline_swing_fast and _lv), and reads never see it, because the write
bitlines are static then.

**The latch and the write driver moved to their own supply for standby.** Their pfet sources
run on vdd_switched, which enters on metal 2 at the bottom edge, rises on metal 3 over the vdd
track and crosses the vref and sense_enable lines on metal 2. The n-wells, the replica's precharge
gate, the cells and the precharge stay on vdd. The vdd track could not carry both supplies
through the latch, because the lower well's tap sits on it between the reset pfets' line and the
load pfets' line, so the lower end of the track carries vdd_switched up to the reset pfets and
the load pfets reach it through the mid_rbl shield. The write driver's vdd rail could not be
split either, since the input pfet's source sits under the vdd track, so its three pfet sources
moved to a line of their own one contact row lower.

**The first vdd_switched route moved the latch's mean offset.** A metal 3 riser first stepped off
the mid_rbl shield beside mid_rbl's lane, which then took 0.07 fF more wiring than mid_ref, and
the mean offset at ff, 125 C moved from -0.13 to +1.44 mV (offset bench without mismatch,
extracted column). The riser now runs over the vdd track, which screens it, and the load pfets'
line reaches as far past out_ref's li as past out_rbl's, so the offset came back to -0.13 mV and
the two mid nodes differ by 0.002 fF. Nearly all of the move from -0.66 mV before the change
comes from the longer precharge (0.25 um, for its standby leakage), which an otherwise unchanged
drawing gave alone.

## Control: sequencer, decoder, delay line and bridges

**The 0 had no margin against read-path mismatch at fs, 125 C.** On the extracted column the
first mismatch runs of rbl_fast (30 samples at fs, 125 C) gave a 0 signal of 303 mV with a
sigma of 77 mV, and 174 mV at 11 uA of bias, so the read-margin goal came out near -230 mV.
Tap 1 fired only 0.10 ns after the 0 reached vref - 100 mV there, with rbl still falling at
about 2 V/ns, and the sense time itself spread by about 30 ps sigma. The tap is 1.67 ns at ss,
-40 C but 1.17 ns at fs, 125 C, although the starved ramp is the same at every corner, because
the restoring inverter trips higher on the ramp when hot, while the read path is no faster when
hot. A MIM capacitor in place of the gate capacitor kept the same temperature dependence and
added the capacitor's own corner spread, a pfet gate capacitor made it worse, and a stronger
restoring inverter did not help, so none was kept. The fix makes the 0 faster and the tap
steadier instead: the read stack is 1.68/0.15 in place of 0.84/0.15, the bias mirror 4/2 um in
place of 2/1 um, and the restoring inverter twice minimum length, with the tap's gate capacitor
shortened to 0.45 um so that tap 1 at ss, -40 C, and with it the access time, stayed where it
was (it was set to 0.475 um after the next note). On a schematic copy of the column with 15 fF of estimated rbl wire, the 0 at fs, 125 C then
read 868 mV (691 mV at 11 uA) with a sigma of 60 mV, and 862 and 749 mV with 59 mV in
low-voltage mode (`signoff sim` of rbl_fast and rbl_lv with 30 samples). The sign-off's own
figures on the extracted column are in the README.

**The benches loaded the wordlines as if the read stack were still 0.84 um.** The read-path rig,
the decoder bench, the column-alone bench and the decoder's precharge-return replica carried one
0.84/0.15 read-access gate per column on each read wordline after the stack grew to 1.68 um, so
rwl rose about 30 ps early there, while the macro runs, with real columns, saw the full load.
With the loads doubled, the 0 at fs, 125 C and 11 uA read 401 mV with a sigma of 82 mV, and the
read-margin goal of a 0 in fast mode came out at about -14 mV. The read wordline driver is now
1.5 times wider (4.5/2.25 um), which sharpens the rwl edge and gave back about 80 mV, and the
tap-1 gate capacitor is 0.475 um long in place of 0.45 um, which moves tap 1 by about 35 ps.
On the same rig the 0 then read 594 mV at 11 uA with a sigma of 65 mV, and access at ss, -40 C
is 3.76 ns at 10 uA and 3.88 ns at 9 uA (`signoff sim` of rbl_fast with 30 samples at fs, 125 C,
and of access at ss, -40 C, extracted column). A twice-wider driver gave no more, because its
own input slows the row gate.

**The d_cosim library build reported success when Verilator failed.** ngspice's vlnggen script
names its output after a .v source only, so the .sv sources came out as a bare ".so", and it
exits with status 0 even when Verilator stops on an error. The Makefile moves the bare library to
build/rtl/sequencer.so, and the move fails when no library was made.

**The sense-enable buffer was sized for the first latch.** It was sized for 16 latches of about
6 fF, and the latch's 4 um tail, taken to shorten its resolve time, doubled that load. The buffer
is now sized for about 12 fF a latch and the wire, near a fanout of 4 a stage.

**The write wordline is the slow edge of the decoder.** Its driver is sized for a read wordline
(about 45 fF), and a write wordline carries about 85 fF of access gates, so it rises in 0.6 ns at
ss, -40 C, 1.62 V. The write phase is a half period of 10 ns and allows it; a larger driver would
load the predecode lines for no gain in access time, which runs on the read wordline.

**A checkerboard cannot see two addresses on one row.** The planted fault predecoder_alias wires
an address bit to both inputs of a predecoder, so 16 addresses reach 8 rows, each pair of one
parity. The macro pattern is now a march (write the checkerboard, then at each address read it
and write the inverse, then read the inverse), which the planted fault fails with 128 errors at
tt (macro_fast, `signoff sim` at tt on a patched copy). The sign-off now plants the fault on the
decoder bench, which checks every read and write wordline at its own address in 14 s and finds
32 wrong wordline levels at every corner.

## Sequencer after the flow (second review S5, first circuit review C5, design review R10)

The sequencer goes through the stock ORFS flow on sky130hd by flow/run.sh, which then times the
routed netlist with its parasitics one Liberty corner a session (flow/timing.tcl) and writes each
output's clock-to-output delay into cells/sequencer_timing.spice. The figures below are from
`bash flow/run.sh` in the working tree, the routed sequencer.

**The phase outputs led the address by 0.79 ns at 1.4 V.** read_enable, write_enable,
sense_start and precharge_n are clk gated by a latch and pass one AND gate, while address_q
leaves a flop. With one common d_cosim delay the macro runs never saw this, yet a write_enable
that leads the new address opens the previous address's row until the decoder's access enable
closes it. The flow now pads each phase AND gate with a fixed chain of buffers (flow/post_cts.tcl,
stage counts in flow/config.mk), because hold repair does not pad a forwarded clock and with two
corners in one session a generated clock takes the fast corner's latency. The SDC bounds the lead
at 0.12 ns in fast mode and 0.17 ns at 1.4 V, inside the decoder's access-enable margin of
0.18 ns or more at every corner's low-voltage supply (benches/enable_delay.sp).

**The flow fought the clock gates.** The tree builder balanced the phase AND gates against the
flops with chains of clkbuf_16 (1.15 ns at 1.4 V), so the tree now covers clk alone with
-no_insertion_delay. repair_timing after the tree stopped with ODB-0445 until the tree was built
with -apply_ndr none. The tree's root buffer added 0.15 ns to every output for about 24 sinks
and is bypassed after the tree. The default port buffer (clkdlybuf4s15_1) added 0.6 ns to every
input. insert_buffer put the newest buffer on the load side, so a clkbuf_1 drove the pin, and the
first buffer inserted is now the strong one. The only enable-flop sizes (edfxtp_1, edfxbp_1)
drove mode_q in 1.72 ns and are kept out. At 30 % utilisation the router took 27 passes around
met3 spacing faults between side pins and the power straps, so the core is at 20 % with pins on
the top and bottom edges only. With the routed delays, access at ss, -40 C and 9 uA first came
out at 4.0075 ns; the root bypass brought it back under 4 ns.

**Yosys folds reset into the phase latches' gate.** It makes no reset latch from always_latch and
gates the latches with NAND(reset_n, clk), so a release of reset_n while clk is high would race
the latch closing. The SDC's gating check on the NAND keeps reset_n still while clk is high, and
hold repair put a delay cell on reset_n, so a reset reaches the enables later in the routed gates
than in the RTL. The macro runs give a reset-driven fall the phase outputs' fall delay.

**The sequencer's current was three times its budget of 40 uA.** The transistors draw 185.5 uA
(supply_current at tt), so the routed sequencer may take 64.5 uA of the 250 uA. The attempts,
each a whole flow run with the power report at tt_025C_1v80 and the activity of alternating write
and read at 50 MHz with checkerboard data from an Icarus run of the RTL:

| Attempt | Change | Sequencer current | Sum |
|---|---|---|---|
| 1 | first routed sequencer: 22.5 fF on each output, the tree's dummy load, every flop on clk, buf_4 input buffers | 132.2 uA | 317.7 uA |
| 2 | 5 fF on each output, since the control buffers sit at the pins and drive the long wires, and the tree without dummy loads; pad stages set again for the lighter loads | 102.8 uA | 288.3 uA |
| 3 | data_q on its own clock, gated like the phase outputs by a latch that opens for writes and during reset, with the gate upsized to and2_4 | 69.4 uA | 254.9 uA |
| 4 | buf_1 input buffers, a tree of clkbuf_2 and clkbuf_4, buf_2 pad drivers and buf_1 pad stages | 58.9 uA | 244.4 uA |

In the first run the 16 data flops took 91 uW of 238 uW, the dummy load 13 uW and the clock
buffers 23 uW. Gating the data clock halves the data flops' clock power under alternating access
and removes the 16 enable multiplexers. data_q then arrives about 0.3 ns after the read path's
outputs, and the SDC allows it that much, because the write drivers only have to settle before the
write wordline rises a decoder delay after write_enable. With attempt 4 the enables trail the
address by 0.10 ns at 1.4 V and sense_start comes 45 ps earlier than in attempt 1; access at ss,
-40 C is 3.81 ns at 10 uA and 3.93 ns at 9 uA, macro_fast at ff, -40 C reads with 0 errors and
supply_current stays at 185.55 uA (`signoff sim` of each on the extracted column). Two flow runs
of the same sources gave the same timing file word for word.

**The sign-off compared the timing view before the flow had written it.** The first clean-clone
CI run of these changes stopped at once with "there is no file build/flow/sequencer_timing.spice",
because signoff's rebuilt check does not wait for the benches. `make` now runs the flow into
build/flow before the sign-off, and the flow bench runs it again in its own folder. Two runs in
two folders, side by side, gave the same timing file and the same figures.

**Per-output delays made every macro run a third longer.** The clean-clone CI run of commit
e7145c1 signed off (SIGNOFF PASS) but took 3,110 s (51.8 min) and 346 CPU-minutes, over the
45 minutes that a CI run may take on 8 cores; the spec rows alone took 2,945 s with 7 jobs. The
macro runs' transient time had grown from about 510 s to about 675 s a run, because each of the
25 outputs switched at its own time, rise and fall apart, and every dac_bridge ramp adds
breakpoints to the transient. On the first 230 ns of macro_fast at tt, 1,786 time points with
every output apart fell to 1,428 with the address and data bits in groups and to 1,206 with one
delay for all (rendered deck of that run, ngspice alone). The address and data bits now take
their group's bound, which differs from each bit's own delay by 19 ps at most, and each flop
group (mode_q, address_q, data_q) switches at one delay for both edges, the later of the slow set
and the earlier of the fast. The phase outputs keep their own rise and fall delays, which set the
read timing and the lead over the address. The sign-off also runs one job more where the memory
allows it (2.9 GB a job, 8 jobs on this machine, 8 macro runs at 2.64 GB each within its 24.7 GB).

**The whole CI now takes 40 minutes.** `.ci/run` on a clean clone of commit d2f9293, beside a
copy of the shared folder, with an empty HOME on the 8-CPU machine, printed "CI time: 2385 s"
(39.8 min) and used 295 CPU-minutes (17,312 s user and 360 s system under `/usr/bin/time -v`);
its largest process took 2,638,764 KiB, and with 8 macro runs at once the machine kept about
3 GB free. The spec rows took 2,204 s with 8 jobs and the three planted faults 90 s; `make` ran
the flow once before the sign-off (about 1 min). Both configurations signed off (SIGNOFF PASS).
The whole macro_fast run at tt took 11,248 time points with every output apart (the CI run of
e7145c1), 10,020 with the bits in groups and 9,878 with one step per flop group (`signoff sim`
of macro_fast at tt), and the run at ff, -40 C read with 0 errors in each case. A 2-core runner would need about
150 minutes at this CPU time, over a 120-minute CI run; that stays open.

**A release of reset_n while clk was high started a write of word 0.** Yosys had folded reset_n
into the phase latches' gate and hold repair padded only that branch, so a release 5 ns into the
high phase let a latch take the waiting write as it closed (gate-level run of the routed netlist
with the kit's cell models). Reset and sleep now clear a flop on the falling edge at once, which
gates the phase outputs, and no latch sees them. The flop sets again only at a falling edge, so
the first access after a release comes at the next rising edge for a release while clk is high
and at the one after for a release while clk is low. logic_gates runs the routed netlist with
the flow's SDF at ss_n40C_1v60, ss_n40C_1v40 and ff_n40C_1v95, and the planted fault
reset_in_latch_enable, reset back in the latches' enable, fails it with 39 failures.

**The benches released reset at the start of the first command's low phase.** With the flop,
such a release lets the first command go by, so the access bench read 62.9 ns (its second
read), reset_write lost a word, and the keep-alive bench, whose clock stops after reset, lost its
first read. Every bench now releases reset in a high phase, so the falling edge after it ends the
reset, and the datasheet states the rule.

**The flow measured the sleep input's path as the phase outputs' rise.** An input's delay counts
from clk, so with sleep in the AND gate the rise delays read 16.4 ns. reset_n and sleep are
asynchronous in the SDC, and each delay now starts at the clk pin, a flop's clock pin or, for
address_q, the falling edge.

**Padding the phase outputs behind the address cost 0.9 ns of access.** address_q now passes a
latch that is open while clk is low, so it has settled before the rising edge and the pad chains
after the read phase AND gate are gone. read_enable rises 0.620 ns after clk at ss_n40C_1v60
against 1.520 ns before, and access at ss, -40 C, 1.62 V on the extracted column went from
3.813 to 3.011 ns at 10 uA and from 3.932 to 3.130 ns at 9 uA (access bench, `signoff sim` at ss).
Over 30 mismatch samples at 9 uA the mean went from 3.941 to 3.139 ns with a sigma of 31 ps in
both, so mean plus five sigma from 4.095 to 3.293 ns. write_enable keeps a leaf clock and three
pad stages, because without them data_q trailed it by 0.9 ns at ss, 1.6 V while the write
wordline rises about 1.0 ns after write_enable, so the new row briefly saw the last written data.
The address latches take their clock through five buffers, so they open after write_enable has
fallen, by 0.076 ns at ff_n40C_1v95 (row flow_enable_fall_margin).

**The flow padded address_q with about 1 ns of hold buffers.** With two corners in one session it
gave a forwarded clock the fast corner's latency against slow data. The forwarded-clock checks
now run in the one-corner sessions only.

**The first low-voltage read after a mode change fired sense enable late.** With the pads gone,
mode_q settles after start rises. At first the mode flop's output reached the delay line as tap 1
rose at 1.4 V, ss, and sense enable came 0.157 ns late (mode_change_tap, limit 0.1 ns), so the
mode flop now takes clk at its pin at drive 4. That left 0.088 ns at ss, 125 C and 0.101 ns at
fs, 125 C, because the tap select's transmission gate closed while tap 1 rose and loaded stage
2's input. Tap 1 now reaches the select through two inverters, which took 0.08 ns off tap 1 and
300 mV off a 0 at fs, 125 C, so the tap-1 capacitor went from 0.475 to 0.575 um. The tap error
is then at most 0.017 ns over ss, ff, fs and sf at both temperature ends, a 0 at fs, 125 C and
11 uA reads 646 mV against 554 mV before the change, and access at ss, -40 C and 9 uA is 3.21 ns
(mode_change, rbl_fast, rbl_lv and access on the extracted column).

**The power figures were rounded to a microwatt.** The sessions wrote watts with six decimals,
so leakage read 0. They now write microwatts: 52.963 uA at tt, and a leakage of 0.194 nA there and
439.6 nA at ff_100C_1v65.

**A hold check with no path passed.** The worst slack was INF with nothing to check. Each path
group that should hold checks now fails its session when it holds none.

**Icarus left two wires unannotated.** read_enable and sense_start are assigns of precharge_n in
the routed netlist, so Icarus cannot place their wires. logic_gates allows these two and fails on
any other cell or arc without a delay.

**The RTL's outputs were unknown after a reset held from time 0.** A stop level present from
time 0 gives the run flop's asynchronous clear no edge, so run stayed unknown until the first
falling edge, and with it the phase outputs in the first high phase (enable high) and mode_q's
load (enable low). The routed flop's clear is a level, so the gates were right. The phase
outputs, the mode load and the data gate now take held, the level of stop or a cleared run, and
logic_reset runs reset_n low from time 0 over a rising edge with enable low and high. The logic
bench and logic_gates hold reset from time 0 as well. In the flow the change moved phase-output
delays by -28 ps and the data flops by +48 ps at ss_n40C_1v60, flow_write_data_lag went from
0.168 to 0.040 ns, and the setup of enable and write grew from 1.46 to 2.12 ns at ss_n40C_1v60
and from 2.73 to 4.01 ns at 1.40 V, inside the quarter period for which the inputs are held
(flow bench on both RTL versions).

## Standby

In standby the periphery runs from vdd_switched, which a header of 1200 um of 0.25 um pfets in
cells/standby.spice cuts from vdd: the 25 control buffers, the row decoder, the delay line and the
columns' latches and write drivers. The cells, the precharge, the reference, the sequencer and the
standby block stay on vdd. A foot switch cuts the divider and a pfet parks vref at vdd, a clamp
holds the ibias pin at ground, and clamps to ground that follow the rail, not the sleep pin, hold
every wordline, every data_out and the precharge enable low. The precharge_n driver sits in the
standby block on vdd.

**A clamp to vdd on precharge_n fed the dead rail.** In standby the clamp pulled precharge_n high,
and the switched driver's pfet, whose gate and source sat at 0 V, conducted it into vdd_switched:
95 uA of standby current at ff, 125 C, 1.6 V and 61 uA at tt, 27 C (schematic column). The
precharge_n driver is now always on and its input is clamped to ground, so every clamp pulls low
and nothing leaks through one.

**The switched rail did not fall by itself.** Without a discharge, vdd_switched stood at 1.58 V at
tt, 27 C after 250 ns of standby, lifted through the header's gate overlap, and at 0.45 V at ff,
125 C, so the rail-keyed clamps did not engage and the periphery's state depended on how long
standby had lasted. A weak 1.0/0.5 nfet now discharges the rail below a tenth of vdd within 40 ns.

**Trapezoidal ringing read as standby current.** At sf, 125 C, 1.4 V, steps of 10 ns rang by
100 uA from point to point on precharge_n, and the 500 ns average reported 15.08 uA against a
4 uA bound. Gear integration in the standby-current decks gives 0.256 uA.

**The first standby window caught the dead periphery still discharging.** At 27 C the latch and
write-driver nodes creep down for microseconds and draw current from vdd through the junctions of
the column pfets, whose n-well stays on vdd. Averaged from 0.4 to 0.9 us after sleep, the standby
current at tt, 27 C from vdd_lv was 99 nA against the 0.1 uA bound. From 2.0 to 2.5 us it is
28 nA, and the hot corners do not move (standby_current_lv on the extracted column). The window
now starts 2 us after sleep, and the 27 C figure is still an upper bound.

**The read-path rig left out most of the vref load.** Each latch's vref_local hangs 58 fF on vref
through its feed, which the two-column rig lacked, so its vref settled after standby and power-up
about a fifth faster than the macro's. A 0.8 pF gate load on vref now stands for the other 14
latches.

**The rig understates the header's droop.** With only two real columns the rig's access grew by
4 ps with the header, against 7 ps on the whole macro (13 mV of droop at ss, -40 C, 1.62 V, 9 uA).
The header was sized on the whole macro: 400, 800 and 1200 um gave 34, 18 and 13 mV of droop and
19, 10 and 7 ps of access.

**A 0 V source as a header short stalled the macro's operating point.** ngspice spent over 15
CPU-minutes in gmin stepping with no progress, and a 1 mOhm resistor ran in 5 minutes.

## Real-number model

The model bench (dingo/model.py) runs the periphery, the extracted column and the latch at its
corner, fits the model's parameters and compares the model's access with its own one-read deck of
the extracted column. Over the ten corner and temperature points the two agreed within 1.3 %
(ff, 125 C) in the clean-clone CI run of commit d2f9293.

**The array model read the previous word.** It took address_q at the rising edge of read_enable.
In the logic bench that edge and the sequencer's address flops change in the same time step, and
the array's process ran first, so every read returned the word of the read before (254 failures
in `sh benches/icarus.sh ... sequencer_bench`). The macro avoids this with the access enable that
a replica of the address path delays, so the array model now takes the row when its wordline
rises, a decoder delay after read_enable, and the bench gives 0 failures.

**The first leakage figure was settling charge.** Measured just after a step of rbl, the 15
cells' leakage read 7.3 nA at tt, 27 C and 7.4 nA at fs, 125 C, nearly the same, because the
junctions were still charging. The column deck now measures it first, 1.95 ns after a DC start:
0.04 nA at tt, 27 C and about 0.85 nA at fs, 125 C, 1.4 V.

**The low-voltage periphery run ended before sense enable at sf, -40 C.** Clock to sense_start
(2.66 ns) plus tap 2 (3.38 ns) ran past the run's 6 ns window and the measure failed. The
low-voltage window is now 9 ns.

**A first planted model fault was not caught.** The delay line's mode select inverted, so that
fast mode used tap 2 and low-voltage mode tap 1, still read every 0 at fs, 125 C in the model
(tap 1 at 1.4 V left 281 mV of margin). The planted fault is now the tap-1 capacitor tied to the
tap-2 node, which shortens tap 1 from 1.24 to 0.65 ns and gives 288 wrong bits there.

## Sweeps outside CI

**The crossings first ran on a library of their own.** benches/crossings.toml had copied the
sign-off's library while the column was still schematic, so once the column lost its wire loads
the crossings simulated a schematic column without them, against a latch replica tuned to the
drawn rbl, and the offset came out at 70.9 mV at ff with high passives, 1.98 V. The crossings now
list the column with its layout and the sign-off's simulator setting, as signoff/dingo_bank.toml
does, and every crossing passes (doc/crossings.md). Its bench list still has to follow the
sign-off's by hand.

**signoff prints a figure that a deck prints twice as its range.** The first crossings run read
`low..high` as no number and failed. The reader keeps such a figure as a pair, and a range is
held to a row's limit at both ends.

## Progress of a long run

**`signoff sim` showed nothing for ten minutes.** signoff sets `norefvalue`, so ngspice prints no
simulated time while it runs, and signoff prints its table only at the end. The macro decks now
stop the transient at each tenth of the march, print a line and resume, and `make march` shows
those lines as they come. The march at tt, 27 C read with 0 errors, as before.

**The access bench's 20 ps step cap was no more accurate than 50 ps.** At ss, -40 C and 9 uA on the
extracted column the access came out 3.1131, 3.1158, 3.1296, 3.1232 and 3.1320 ns with caps of 5,
10, 20, 50 and 100 ps, at 276, 160, 93, 52 and 35 CPU-s (five runs side by side). The bench now
runs at 50 ps, which halves the cost of its 30 mismatch samples.

## Run cost of the macro benches (design review R6 and R7)

Each figure is one `signoff sim signoff/dingo_bank.toml BENCH --corner tt --at temp=27 -j 1`
under `/usr/bin/time -v` (user plus system CPU time of signoff and its ngspice run, and the
largest resident set of any one process), on an 8-CPU machine that was running a
`signoff run -j 6` beside it, so the CPU times include whatever the shared caches cost. The first
cut as its blocks were drafted was never timed; commit 8f5da0e, the earliest committed macro,
stands as the macro before refinement. The refined macro is the circuits of commit 2d321a7.
Budgets: 10 CPU-minutes for macro_fast, 12 for macro_lv, 2.5 GB a run.

| Bench | Macro | CPU time | Peak memory |
|---|---|---|---|
| macro_fast | before refinement (8f5da0e) | 11.5 min (691 s) | 2,480,428 KiB (2.37 GiB) |
| macro_lv | before refinement (8f5da0e) | 13.4 min (805 s) | 2,481,672 KiB (2.37 GiB) |
| macro_fast | refined (2d321a7) | 9.1 min (545 s) | 2,480,712 KiB (2.37 GiB) |
| macro_lv | refined (2d321a7) | 11.5 min (693 s) | 2,481,708 KiB (2.37 GiB) |

**The macro before refinement ran over both CPU budgets.** Between the two commits the delay
line, the row decoder, the sense latch and the reference changed, and the macro decks did not;
which change saved the time was not isolated. Both macro runs of the refined circuits are within
their CPU budgets at tt.

**Peak memory follows the netlist, not the length of the run.** It is the same to within 0.1% in
the fast and the low-voltage run, before and after refinement, and half of it was taken within
3 s of the start, while ngspice built the circuit. It is 2.37 GiB in every run above, within 2.5 GB
read as GiB and 1.6% above it read as 10^9 bytes (2.54 x 10^9 bytes). Six such runs in parallel
(`-j 6`) need about 15 GB of the machine's 23 GiB.

**Each transistor costs about 700 KiB in ngspice, whatever its size.** The kit's
sky130_fd_pr__nfet_01v8 and pfet_01v8 are subcircuits that hold their binned model cards inside
them, so every instance brings its own copy. An operating point of N nfet_01v8 instances
(w=0.42, l=0.15, each with 1 kOhm to ground, tt models, ngspice 45 under `/usr/bin/time -f %M`)
peaked at 161,168 KiB for N = 100 and 370,936 KiB for N = 400: 699 KiB an instance. The macro
has 3,095 kit transistors (2,048 in the cells, 560 in the column periphery, 487 in the shared
periphery), which accounts for 2.1 GiB of its 2.37 GiB. The budget of 2.5 x 10^9 bytes would
need about 60 fewer transistors; none of those the macro has is spare, so the 1.6% stays as
measured.

The whole `signoff run -j 6` of the refined circuits took 61.5 min of wall time and 314
CPU-minutes, and its largest process 2,481,764 KiB: 53 min for the rows, 8.5 min for the planted
fault. The whole `.ci/run` on a clean clone of commit 7b1fb88, with an empty HOME and the same
circuits, printed "CI time: 3292 s" (54.9 min), used 281 CPU-minutes under `/usr/bin/time -v`,
and its largest process 2,481,708 KiB. It gave the same figures as the run above.

## Cutting the run time (first circuit review C3)

The runs below are single `signoff sim ... --corner tt --at temp=27` runs under
`/usr/bin/time -v`, with `rusage totiter traniter tranpoints trantime` in the macro decks, each
compared with the same deck before the change. The macro runs gave 0 errors in every case.

| Change | Bench and netlist | Before | After |
|---|---|---|---|
| Step cap 1 ns to 10 ns | macro_lv, schematic column | 18,148 to 19,430 points, 475 to 509 s of transient (-40 and 125 C) | 13,889 points, 361 s |
| The same | supply_current, schematic column | 142.28 uA | 142.23 uA |
| Gear integration in place of trapezoidal, with the 10 ns cap | macro_lv, schematic column | 13,889 points, 361 s | 18,477 points, 439 s, not kept |
| xtrtol=7 | macro_fast, extracted column | 12,842 points, 587 CPU-s, 2,638,180 KiB | 321 CPU-s, same memory |
| The same | macro_lv, extracted column | | 358 CPU-s |
| The same | supply_current, extracted column | 175.81 uA | 176.59 uA |
| The same | access, extracted column, ss -40 C, 10 and 9 uA | 3.7437 and 3.8638 ns | 3.7470 and 3.8670 ns |
| rbl benches stop 10 ns after the first read | rbl_fast, schematic | 25.6 s, signal 543.23 mV, kick 337.1 mV | 9.6 s, the same figures |
| The same, and a 0.5 ns step cap | rbl_lv, schematic | 26.7 s, signal 463.35 mV | 7.7 s, 463.40 mV |
| Predecoder fault on the decoder bench | decoder, schematic | one macro run of about 9 CPU-minutes a corner | 14 s a run, 32 errors at tt |

**ngspice tightens the step control of any circuit that holds an XSPICE device.** The run log of
every macro run says "Reducing trtol to 1 for xspice 'A' devices". The sequencer's d_cosim and
its bridges are such devices, so every transistor of the macro was stepped to a truncation
tolerance seven times tighter than SPICE's default of 7, and `.option trtol` is overridden by it.
The read-path rig of the column benches (access, rbl_fast, rbl_lv, mode_change, reset_write)
and the decoder bench hold the same periphery with its d_cosim, so the same holds for them; the
cell benches and the offset bench hold no XSPICE device.
The control variable xtrtol restored 7 (signoff's `[spice] init` sets it for every run of
signoff/dingo_bank.toml; it is now 3, see the next note), which halved the time points and
iterations of a short macro run (1,629 to 756 points, 5,969 to 3,244 iterations over the first
230 ns). The figures above moved by at
most 0.4%.

**At xtrtol=7 a macro run read a 1 as a 0 at ff, -40 C.** The clean-clone CI run of commit
9f3f80a, after the read wordline driver grew, gave 8 errors in macro_fast at ff, -40 C: address 2
read back with every even bit 0. A probe deck of the first 440 ns of that run, which saves the
latch nodes of column 0, showed rbl at 1.833 V against 1.342 V on vref_local at sense enable, yet
out_ref fell and out_rbl stayed high. Its raw time points were 432.75, 432.99 and 433.16 ns: the
integrator took steps of 0.24 and 0.17 ns across the whole sense edge and the latch's
regeneration, where the tolerance of 7 let the local truncation error through, and the latch
settled the wrong way. The same deck with xtrtol at 4, 3, 2 and 1 read the 1 right (at 3 the steps
through the edge were 36 to 88 ps) and took 1,808, 1,875, 2,220 and 2,873 time points against 1,491
at 7 over the 440 ns, at about the same CPU time up to xtrtol=3 (`signoff sim` of the probe at ff,
-40 C, five runs side by side). xtrtol is now 3 in signoff/dingo_bank.toml and
benches/crossings.toml; the whole macro_fast run at ff, -40 C then gave 0 errors in 636 s of CPU
(`signoff sim signoff/dingo_bank.toml macro_fast --corner ff --at temp=-40`).
The setting also reaches the column benches, whose read-path rig holds the same d_cosim. rbl_lv
at ss, -40 C, 1.4 V (the ss_cold crossing, one run each) gives a 1 signal of 375.96 mV at 7, 431.53 mV at
3 and 432.09 mV with no setting, which is trtol 1. That figure was 13% low at 7, the setting of
the CI run of commit 6dad3bd, and is within 0.2% at 3; the other rbl figures were not compared
case by case.

**The extracted column costs half as much again per iteration.** Magic gives each column 788
capacitors, 589 of them between signal nets and 376 under 0.05 fF, so 16 columns add about
12,600 capacitors to 3,100 transistors. Over the first 230 ns of macro_fast the matrix load took
53.7 s against 35.7 s on the schematic column, the LU factor 9.5 s against 6.8 s and the
truncation check 5.2 s against 1.0 s. The extraction is signoff's own and is kept whole; xtrtol
pays for it.

**A macro run now needs 2.64 GB.** The drawn latch is fingered, so the extracted column holds
175 transistors against the schematic's 163, and the capacitors add the rest. Seven runs in
parallel take about 18.5 GB of the machine's 23 GiB; the Makefile runs one job a core, no more
than the memory holds at 2.9 GB a job (3.2 GB until the run of commit d2f9293, see the section on
the sequencer after the flow).

**The whole CI with the drawn column takes 40 minutes.** `.ci/run` on a clean clone of commit
3651363, beside a copy of the shared folder, with an empty HOME on the 8-CPU machine, printed
"CI time: 2372 s" (39.5 min) and used 272 CPU-minutes (15,959 s user and 336 s system under
`/usr/bin/time -v`); its largest process took 2,638,728 KiB. Of that, `signoff run
signoff/column.toml` took about 10 s, the spec rows of signoff/dingo_bank.toml 2,321 s with 7
jobs and the planted predecoder fault 30 s. Earlier clean-clone runs: commit 6dad3bd took 35.9
min and 212 CPU-minutes with 6 jobs at xtrtol=7, and commit 9f3f80a stopped after 2,560 s and
241 CPU-minutes on the wrong read at ff, -40 C above; commit d365a27 took 34.0 min and stopped
on three low-voltage rows that did not name the supply they run from. On the same circuits the
run at xtrtol=3 took about an eighth more CPU than that at 7. A 2-core runner would need about
136 minutes at the same CPU time, over a 120-minute CI run, so the model, logic and flow still to come must be
paid for by shorter macro runs.

## Run time with the power states

**The power states took the CI run to 58 minutes.** The clean-clone CI run of commit 18d15de
signed off in 3,500 s, over the 50 minutes that a CI run may take on 8 cores. The standby block
made each macro run about a tenth longer: the first 330 ns of macro_fast at ff, -40 C took 249 s
of transient time against 215 s on the circuits of commit d2f9293, and 221 s with vdd_switched
tied to vdd (runs side by side with others). Twelve whole-macro standby runs, 26 standby and wake runs,
8 power-up runs, 4 keep-alive runs, 30 access samples and the gate-level bench came on top. The
changes below each kept the figures they touch.

**Solver settings did not shorten the macro runs.** A macro run takes about five Newton
iterations a time point, and three quarters of its time goes into loading the devices. On the first
330 ns of macro_fast at ff, -40 C against 249 s of transient time: vntol=1e-5 237 s, abstol of
1e-11 or 1e-10 241 s, chgtol=1e-13 247 s (a third fewer time points but as many iterations),
itl4=30 255 s, bypass off 281 s, Gear integration 265 s, xmu=0.4 242 s. reltol=2e-3 took 194 s,
but it widens the truncation tolerance as a looser xtrtol does, which misread a latch before, so
none of these was kept.

**Huge pages took a tenth off the macro runs.** A macro run holds 2.7 GB, most of it the model
cards that every kit transistor carries. With glibc's transparent huge pages
(GLIBC_TUNABLES=glibc.malloc.hugetlb=1, set by the Makefile) the first 330 ns of macro_fast took
803 CPU-s against 892 CPU-s over ff, -40 C, tt, 27 C, ss, -40 C and ff, 125 C, one run of each
kind at each corner, eight side by side, at the same peak memory.

**The read-path rig ran on the default sparse solver.** The macro decks asked for KLU and the
rig, the decoder bench, the enable bench and the model's periphery deck did not. With KLU the
access bench at ss, -40 C (four runs, two with mismatch) took 171 against 243 CPU-s, keep_alive
at ss, -40 C 109 against 177 s, the standby_fast runs at fs, 125 C 115 against 178 s, and the
model bench 85 against 95 s (keep_alive and standby_fast with huge pages on the KLU side only,
the others with huge pages on both), with the same figures to the last printed digit except the access
times, which moved by up to 11 ps within the step control's own spread. The offset bench gained
nothing and stays as it was.

**bypass gave the decoder bench a wrong wordline.** With `.option klu bypass=1` the decoder bench
at ff, -40 C printed a deselected wordline peaking at 708 mV, where KLU alone and the default
solver give 0.43 mV. bypass reuses a device's last currents while its voltages move less than the
tolerance, and a wordline driver that turns on slowly can sit under it. The decoder and the rig
run without bypass. The macro decks keep it, since their figure is read data and every macro run
read right, and a macro run without bypass costs an eighth more.

**A 500 ps step cap put 63 ps of error into mode_change's tap figure.** mode_change_tap compares
two sense-enable delays and is bound at 0.1 ns. At ff, -40 C it read 0.0073 ns with a 50 ps cap,
0.051 ns with 100 ps, 0.033 ns with 200 ps and 0.070 ns with 500 ps, so the bench keeps 50 ps.
The caps kept elsewhere were compared with a fine cap on the figure of each row: access 100 ps
(19 ps longer than with 5 ps, at ss, -40 C, 9 uA) and rbl_fast 200 ps (a 0 7 mV and a 1 4 mV
smaller than with 10 ps), where the error moves each figure toward its limit, and reset_write
200 ps, which reads data only. The read-path benches also release reset one cycle earlier,
after the first rising edge has loaded mode, and stop one cycle sooner.

**A 10 ns step cap misread words after wake.** The standby benches had gone from a 1 ns to a
10 ns cap after a comparison at fs, 125 C alone. In the clean-clone CI run of commit 8cad77e,
standby_hold_fast read one wrong bit at ss, -40 C and standby_hold_lv four over ss, -40 C,
ss, 125 C and tt, -40 C, each in a read after wake. With the 1 ns cap back the same corners
read right (`signoff sim` of both benches at ss and tt, -40 and 125 C, at each ibias that their
rows use), so the long steps, not the circuit, gave the wrong bits.

**The whole CI still takes close to an hour.** `.ci/run` on a clean clone of commit c090199,
beside a copy of the shared folder, with an empty HOME on the 8-CPU machine and nothing else
running, printed "CI time: 3214 s" (53.6 min) and used 398 CPU-minutes (23,462 s user and 418 s
system under `/usr/bin/time -v`). That is inside the 400 CPU-minutes but over the 50 minutes
that a CI run may take. Both configurations signed off (SIGNOFF PASS). Its largest process took
2,745,704 KiB. The run of commit 277d47b before it, with the same circuits and every figure the
same, took 54.9 min and 412 CPU-minutes, and the run of b1ec095, with the sequencer's earlier
delays, 61.5 min and 460 CPU-minutes. The table gives each bench's runs in the sign-off of the
macro, from the start and end of each run's log (one core a run, so wall time is CPU time), and
when its first run started and its last ended, counted from the first start. The spec rows took
2,990 s with 8 jobs, the planted faults 133 s and `make` with the flow about 2 minutes.

| Bench | Runs | CPU-minutes | Longest run, s | Minutes into the run |
|---|---|---|---|---|
| macro_fast | 11 | 129.8 | 909 | 0.0 to 22.3 |
| macro_lv | 10 | 116.2 | 780 | 12.0 to 35.5 |
| access | 41 | 19.9 | 35 | 25.0 to 39.8 |
| offset | 300 | 13.8 | 5 | 27.2 to 31.9 |
| rbl_lv | 73 | 12.3 | 13 | 32.3 to 42.1 |
| rbl_fast | 73 | 10.1 | 12 | 31.9 to 40.7 |
| retention | 300 | 10.0 | 3 | 34.0 to 35.8 |
| mode_change | 4 | 10.0 | 153 | 41.9 to 44.5 |
| model | 10 | 9.9 | 75 | 35.7 to 37.7 |
| standby_current_lv | 6 | 7.1 | 73 | 44.4 to 45.8 |
| standby_current | 6 | 6.8 | 72 | 43.0 to 45.3 |
| keep_alive | 4 | 6.3 | 125 | 47.6 to 49.8 |
| standby_lv | 13 | 6.0 | 35 | 45.9 to 47.2 |
| standby_fast | 13 | 6.0 | 38 | 45.2 to 47.1 |
| power_up_fast | 4 | 4.3 | 76 | 46.7 to 48.3 |
| supply_current | 1 | 4.1 | 248 | 35.7 to 39.9 |
| decoder | 10 | 2.9 | 26 | 42.3 to 43.3 |
| power_up_lv | 4 | 2.4 | 44 | 47.1 to 48.0 |
| hold_snm | 300 | 2.3 | 1 | 32.6 to 33.6 |
| reset_write | 4 | 1.5 | 26 | 42.0 to 42.5 |
| logic_gates | 1 | 1.4 | 81 | 48.2 to 49.6 |
| write_margin | 300 | 1.3 | 0 | 33.6 to 34.0 |
| flow | 1 | 1.2 | 74 | 36.7 to 38.0 |
| enable_delay | 10 | 0.8 | 5 | 47.9 to 48.3 |
| logic_bench, logic_reset | 2 | under 0.1 | 1 | 36.7 |
| all | | 386.5 | | 0 to 49.8 |

The 21 march runs are 64 % of it, and with supply_current and the standby-current runs the whole
macro takes two thirds. They run first and side by side, eight at a time. macro_fast at tt,
27 C took 716 s of transient time in this run and 733 s in the run of 277d47b, both in 39,497
iterations, against 895 s in the run of b1ec095 and 727 s alone in `make march` after that run
(both in 39,302 iterations), so how much the side-by-side runs slow each other varies from run
to run. The wall-time budget is missed either way, and what remains is the cost of a macro run
itself. A 2-core runner would need about 200 minutes, over a 120-minute CI run.
