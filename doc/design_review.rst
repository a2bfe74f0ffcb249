Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second reading of the plan and the
specification found six more cases (S1 to S6). No case of the second reading
was simulated before it was entered here. The first schematic macro was then
read cell by cell and bench by bench and its read path probed, which gave C1
to C6. The table keeps each failing case,
its severity, the fix, and the test or run that covers it. A run named here is
a signoff row or bench of signoff/dingo_bank.toml, and "pending" means the
cover is on the open list in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The wordline enables reach the row gates while the predecoders still
       decode the previous address, so the previous word's wwl pulses while
       wbl carries the next word's data, and a stale rwl pulls rbl down
       before a 1 is sensed.
     - fatal
     - The predecoders are gated by an access enable delayed by a replica of
       the address path plus one gate. Every predecode line is low between
       accesses.
     - macro_typical and macro_fast run an ascending march with inverse data
       in neighbouring words, address steps 7 to 8 and 15 to 0, and a read of
       a 1 right after an access to a word holding 0. Both writing phases of
       the march ascend, so a stale wwl of the previous word during a write
       leaves that word holding its neighbour's data, which its next read
       finds; macro_fast and macro_lv run this at every corner and both
       temperature ends.
   * - R2
     - Clock to sequencer outputs was budgeted at 1.0 ns, while the kit's
       slow Liberty gives 1.35 to 1.6 ns, so access reaches 4.1 to 4.3 ns.
     - serious
     - Budget 1.5 ns. Bridge delays come from the slower ss Liberty at the
       run's supply and are stated in the periphery netlist.
     - access_time at every corner and both temperature ends.
   * - R3
     - The latch kicks the floating rbl toward a 0 by 90 to 200 mV when
       sense_enable fires, and no row saw it because the signal is read at
       sense enable.
     - serious
     - vref near 0.7 vdd. The offset is searched on a floating precharged
       rbl, so its mean includes the kick.
     - The offset bench, the kick printed by rbl_fast and rbl_lv, and the
       read-margin goals of S3.
   * - R4
     - Taking mean minus five sigma on the smaller butterfly lobe hides the
       tail of each lobe. The write margin had the same flaw.
     - serious
     - Each lobe, write direction and retained state is its own figure with
       its own mean, sigma and goal.
     - hold_snm, write_margin and retention print each figure apart. Their
       pytest tests try unequal lobes in both orders.
   * - R5
     - mode was sampled only in idle cycles, so after a reset on the 1.4 V
       rail the sequencer could keep fast-mode timing and read a 0 as 1.
     - serious
     - mode_q loads while reset_n is low and at every rising edge that
       starts an access.
     - macro_lv holds reset with mode at 1 and reads with no idle cycle
       before. logic_bench (row logic_bench, 0 failures) checks mode_q after
       every reset and every command, and the planted fault
       mode_load_access_only, which loads mode_q only at an access, fails it.
   * - R6
     - CI was priced at 460 CPU-minutes, and a 100 ps step cap made one
       macro_lv run take about 36 CPU-minutes.
     - serious
     - Macro decks set a 1 ns maximum step and save only measured nodes.
     - CPU time and peak memory of macro_fast, macro_lv and the whole CI are
       recorded in doc/design_notes.md.
   * - R7
     - Eight parallel macro runs at 2.5 GB each overrun the memory.
     - serious
     - CI runs ``signoff run`` with one job a core, no more than the memory
       holds at 2.9 GB a job (8 jobs on the 8-CPU machine with 24 GB free,
       where 8 macro runs at 2.64 GB left about 3 GB in the CI run of
       commit d2f9293).
     - Peak memory of each macro bench, in doc/design_notes.md.
   * - R8
     - precharge_n returned before rwl fell, so precharge fought every read
       stack reading a 0.
     - minor
     - Precharge returns only after a replica of the row gate and driver.
       Its release stays immediate.
     - supply_current and the read data of the macro runs.
   * - R9
     - The droop budget was set at ff, but tap 2 is longer and fs at 125 C
       has the least headroom.
     - minor
     - Droop is budgeted at ff and fs, 125 C, from vdd_lv with tap 2.
     - rbl_signal_lv at every corner and both temperature ends.
   * - R10
     - The supply current row measures the transistors only, not the
       sequencer.
     - minor
     - The flow's typical power report gives the sequencer's current, and a
       goal bounds the sum. The first routed sequencer drew 132.2 uA; the
       write data now takes its own gated clock, the control buffers sit at
       the sequencer's pins, and the clock tree and pads are smaller
       (design notes).
     - Goal macro_current_ua, the row supply_current plus the row
       flow_sequencer_current from the flow bench's power report:
       184.9 uA plus 58.9 uA, 243.8 uA, in the clean-clone CI run of
       commit d2f9293.
   * - S1
     - The first read after a change to LV mode without reset raises
       sense_start with the new mode_q, and a tap mux that switches only
       while start is low keeps tap 1, so 0s read as 1s.
     - serious
     - The tap mux follows mode_q directly. Both taps are low when an access
       begins, so no glitch reaches sense_enable.
     - Fixed in the delay line. The bench mode_change (rows
       mode_change_errors and mode_change_tap, ss and ff at both temperature
       ends) reads in fast mode, sets mode to 1 in an idle cycle, and reads a
       word holding a 0 and a 1 at once, with the supply at vdd_lv throughout
       so that the fast tap would fail. It runs on the read-path rig, the
       periphery and two columns, not on the whole macro.
   * - S2
     - An address bit wired to both inputs of a predecoder maps 16 addresses
       onto 8 rows, and write-all then read-all of a checkerboard still
       passes.
     - serious
     - The macro pattern is a march: write the checkerboard, then at each
       address read it and write the inverse, then read the inverse.
     - macro_fast, macro_lv and macro_typical run the march.
   * - S3
     - No row holds the read signal after kick against the latch offset
       tail, and the read stack and delay line never run with mismatch.
     - serious
     - Project goals hold the smaller rbl signal above the mean offset
       magnitude plus five sigmas in both modes.
     - The rbl benches run with 30 mismatch samples at fs, 125 C in both
       modes (rows rbl_one_fast_sigma, rbl_zero_fast_sigma, rbl_one_lv_sigma,
       rbl_zero_lv_sigma), so that read stack, precharge, delay line and latch
       all draw. The goals read_margin_one_fast_mv, read_margin_zero_fast_mv,
       read_margin_one_lv_mv and read_margin_zero_lv_mv hold the smallest
       signal of each value, ibias ends included, above the mean offset
       magnitude plus five sigmas of the read path and the latch combined.
   * - S4
     - The write driver has no enable, and a data_q that loads on every
       access swings wbl and wblb beside the floating rbl during a read.
     - serious
     - data_q loads only on writes, when rbl stays precharged.
     - Fixed in the sequencer. rbl_fast and rbl_lv run on the extracted
       column with data_in differing from the last written word at every
       read, and the rows write_bitline_swing_fast and write_bitline_swing_lv
       (every corner and both temperature ends) hold the swing of wbl and
       wblb from 2 ns before sense enable to 4 ns after within 100 mV.
   * - S5
     - One common bridge delay hides output skew in the routed sequencer, so
       a late address bit can let a new write open the previous row.
     - serious
     - Constrain output skew in the flow, size the access-enable delay above
       it at 1.4 V, and give each bridge output its own routed delay. The
       routed phase outputs led the address by 0.79 ns at 1.4 V, so the flow
       pads each phase AND gate with a buffer chain and the SDC bounds the
       lead. The access enable did not have to grow.
     - Rows flow_enable_lead_lv (flow bench, 1.4 V, slow Liberty, 5 % derate)
       and decoder_enable_margin (enable_delay bench at every corner's
       vdd_lv and both temperature ends), and the goal
       enable_margin_over_lead_ns: the enables trail the address by 0.104 ns
       and the margin is 0.180 ns at worst, 0.284 ns in all, in the CI run of
       commit d2f9293. The macro runs take the routed delays.
   * - S6
     - A reset during a write that clears the address asynchronously selects
       row 0 while the write is still enabled, and word 0 is overwritten.
     - serious
     - reset_n clears only the enables asynchronously. address_q and data_q
       clear at a clock edge while reset is held.
     - Fixed in the sequencer. The bench reset_write (row
       reset_write_errors, ss and ff at both temperature ends) drops reset_n
       half way through a write to word 9 and reads words 0 and 1 back on the
       read-path rig.
   * - C1
     - The delay line's taps scale with ibias, which comes from outside the
       macro, and no range was stated or run. At fs, 125 C, 1.62 V tap 1
       fired 0.21 ns after a 0 reached vref - 100 mV, and 10 % more bias
       takes about 0.12 ns off it. At ss, -40 C, 10 % less bias adds about
       0.17 ns to an access that had 0.44 ns left.
     - serious
     - The README states ibias as 9 to 11 uA. Where a tap is tightest the
       ends of that range are kept as rows: access_time_bias_low (ss,
       -40 C, 9 uA), rbl_one_fast_bias_low and rbl_one_lv_bias_low (sf and
       fs, 125 C, 9 uA), rbl_zero_fast_bias_high and rbl_zero_lv_bias_high
       (fs, 125 C, 11 uA), and the read-margin goals take the smaller of
       each pair.
     - Those rows in signoff/dingo_bank.toml, and ``make crossings``
       (doc/crossings.md) with both ends of the range at the tightest
       corner of each tap.
   * - C2
     - The cell-ratio and pull-up-ratio sweeps that the specification
       names as the source of the cell's sizes did not exist.
     - serious
     - Hold SNM, write margin and retention voltage swept against both
       ratios at the corners that bound each, the chosen point marked and
       argued in the bitcell's comments.
     - ``make cell-sizing`` (doc/cell_sizing.md and its two plots).
   * - C3
     - CI took 51 to 55 minutes on 8 cores and 281 to 314 CPU-minutes, so a
       2-core runner could not finish in 120 minutes. A fifth of macro_lv's
       time points fell in idle stretches, and the planted predecoder fault
       reran a whole macro run.
     - serious
     - Macro decks cap the step at 10 ns. ngspice's own cut of the
       truncation tolerance to 1 in decks with XSPICE devices is eased
       with xtrtol=3, which saves about a third of a macro run's time
       points; at 7 the integrator stepped across a sense edge and a latch
       at ff, -40 C resolved the wrong way (doc/design_notes.md). The rbl
       benches stop after the first read, which is all they measure. The
       predecoder fault now aims at a short decoder bench that checks every
       wordline one-hot at every corner.
     - ``.ci/run`` on a clean clone of commit d2f9293, with the model, the
       flow and the sequencer's routed delays: 39.8 minutes and 295
       CPU-minutes on 8 cores, with the compared runs in
       doc/design_notes.md; the decoder bench and row
       decoder_onehot_errors, which catches the fault at every corner.
   * - C4
     - Access was 3.56 ns at ss, -40 C, 1.62 V on the schematic, 0.44 ns
       inside the limit before extraction and before per-output sequencer
       delays.
     - moderate
     - With the column extracted and the sequencer's routed delays, access
       at ss, -40 C is 3.81 ns at 10 uA and 3.93 ns at 9 uA (CI run of
       commit d2f9293). No time was taken out of tap 1: every 0.05 ns
       taken out of it costs 100 to 150 mV of the 0's mean at fs, 125 C,
       where read-path mismatch leaves the least margin. The 0 was made
       faster instead, with a wider read stack and a stronger wordline
       driver, and tap 1 was set to share the slack between access and the
       0's read margin (design notes).
     - access_time and access_time_bias_low on the extracted column.
   * - C5
     - The d_cosim delay is one number from the slow Liberty at every
       corner, so fast logic never meets slow analog, and at ff access is
       overstated.
     - moderate
     - Per-output delays from the flow's slow and fast timing, each through
       its own digital buffer. The ff corner takes the fast Liberty's delays
       and every other corner the slow one's. The phase outputs keep their
       own rise and fall delays. The address and data bits take their
       group's bound (within 19 ps of each bit's own) and each flop group
       switches at one delay for both edges, to keep the macro runs inside
       the CI time (design notes).
     - cells/sequencer_timing.spice, written by the flow bench and checked
       against the committed copy by the sign-off's rebuilt check, feeds
       every macro and column run. In the CI run of commit d2f9293,
       macro_fast and macro_lv at ff ran with fast logic and 0 errors.
   * - C6
     - Nothing said that the macro has no feedback amplifier and no
       self-biased block, so that stability and start-up runs do not apply.
     - minor
     - The README says so. The delay line takes its bias from the ibias pin
       and the reference is a passive divider.
     - None needed.
