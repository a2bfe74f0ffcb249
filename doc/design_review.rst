Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second reading of the plan and the
specification found six more cases (S1 to S6). No case of the second reading
was simulated before it was entered here. The first schematic macro was then
read cell by cell and bench by bench and its read path probed, which gave C1
to C6, and the macro that met every row was read block by block and probed on
the extracted column, on the routed sequencer in Icarus and on the model, which
gave D1 to D9. The power states were then read block by block and probed on the
read-path rig, the whole macro and the routed sequencer, which gave P1 to P9,
and the sequencer's RTL against the datasheet's power-up gave P10.
The table keeps each failing case, its severity, the fix, and the test or run
that covers it. A run named here is
a signoff row or bench of signoff/dingo_bank.toml, and "pending" means the
cover is on the open list in signoff/pending. The rows named for D1 to D4, D7
and P10 were met in the clean-clone CI run of commit c090199 (SIGNOFF PASS),
whose figures the README and the datasheet give.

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
   * - D1
     - In the routed sequencer reset_n reached the phase latches' data inputs
       in 0.25 ns but their enable in 0.67 ns, so a release of reset while
       the clock was high started the write waiting on the pins and word 0
       read back 0000.
     - serious
     - Reset and sleep clear a flop on the falling edge at once, which gates
       the phase outputs, and no latch sees them. The flop sets again only
       at a falling edge, so a release in either phase starts nothing before
       the next rising edge.
     - logic_gates (routed netlist in Icarus with the flow's SDF at
       ss_n40C_1v60, ss_n40C_1v40 and ff_n40C_1v95: reset and sleep released
       in both phases at several offsets with a write waiting, every edge of
       the four phase outputs counted, inputs moved across the whole allowed
       window, X on address and data while enable is low), logic_bench with
       the same stimulus on the RTL, and the planted fault
       reset_in_latch_enable, which fails logic_gates. 0 failures in both
       benches.
   * - D2
     - Access had no die-level mismatch. With one delay line and one decoder
       per die moving together, access at ss, -40 C, 1.62 V and 9 uA came to
       4.067 ns at mean plus five sigma.
     - serious
     - address_q passes a latch that is open while clk is low, so the pad
       chains that held the phase outputs behind it are gone and read_enable
       and sense_start leave 0.9 ns earlier. Tap 1 was kept, so a 0 keeps its
       development time.
     - access_time_mismatch_mean and access_time_mismatch_sigma (30 samples
       at ss, -40 C, 1.62 V, 9 uA, every device of the rig drawing its own
       mismatch) and the goal access_time_5sigma_ns, at most 4.0 ns:
       3.212 ns mean, 30 ps sigma, 3.36 ns at five sigma.
   * - D3
     - Idle current was neither measured nor stated, and a store kept alive
       on the low-voltage rail spends most of its life idle, 50 uA at ff,
       125 C, 1.6 V, of which the divider draws 20 uA.
     - serious
     - A sleep pin and a standby block: a header cuts the periphery's supply,
       the divider and the delay-line bias are cut, the wordlines, data_out
       and the precharge enable are clamped low by clamps that follow the
       rail, and the array holds its data from vdd.
     - idle_current_fast and _lv and standby_current_fast and _lv at every
       corner at 125 C and at tt, 27 C (whole macro), standby_hold_fast and
       _lv at every corner and both temperature ends, keep_alive_errors, and
       the goals macro_standby_hot_ua and macro_standby_typical_ua with the
       sequencer's leakage: 3.03 uA from vdd_lv at ff, 125 C, 1.6 V and
       0.028 uA at tt, 27 C, 1.5 V, 3.47 and 0.028 uA with the sequencer.
   * - D4
     - Nothing ran power-up or wake-up, while vref settles with a time
       constant of about 67 ns and a first read one edge after reset would
       meet it still rising.
     - serious
     - The datasheet states a wait of 0.5 us from supply up and from sleep
       falling to the first access, and reset held over a rising edge after
       the supply is in range.
     - power_up_zero_fast, power_up_cold_fast, power_up_zero_lv and
       power_up_cold_lv (fast and slow ramps, fs, 125 C, 11 uA and ss,
       -40 C, 9 uA), and wake_zero, wake_one and wake_cold in both modes,
       each with 0 errors.
   * - D5
     - The model is optimistic and checks itself: its offset sigma comes from
       Pelgrom's law, its 0 discharges twice as fast as the extracted column,
       its march takes the expected word from its own memory, and it picks the
       tap before mode_q arrives.
     - serious
     - Open, for the model's repair.
     - None yet.
   * - D6
     - The vref_local replica was trimmed on a column extracted alone, whose
       replica devices carry the whole net's drain area and which misses its
       neighbour's vss track beside rbl, and the input pair has no dummies.
     - moderate
     - Open, for the array extraction.
     - None yet.
   * - D7
     - flow_setup_slack was the margin of one skew check, the phase outputs
       had no delay bound, the enables' lead at 1.4 V was checked at ss only,
       and a hold check with no path passed.
     - moderate
     - The flow reports setup and hold for each path group and fails a group
       that holds no check, bounds the phase outputs by the 1.5 ns budget of
       R2 at the slow corners in fast mode, and times the skew checks at
       ff_n40C_1v65 and ff_100C_1v65 as well.
     - flow_setup_slack_clk, flow_hold_slack_clk, flow_setup_slack_gating,
       flow_hold_slack_gating, flow_phase_budget, flow_enable_fall_margin,
       flow_address_lead and the other flow rows, the least of them 0.076 ns
       (flow_enable_fall_margin).
   * - D8
     - The planted layout fault changes the net count, and the fault job runs
       LVS only.
     - minor
     - Open, for the drawn macro.
     - None yet.
   * - D9
     - The datasheet lacked a low-voltage access row, output valid and hold
       times, input setup and hold, ibias compliance, idle and standby
       current, energy per access, wake time and an outline.
     - minor
     - Input setup and hold, idle and standby current, the wake time and the
       power-up sequence are in the datasheet. The rest is open, for the drawn
       macro.
     - The datasheet's power-states section and its input timing table.
   * - P1
     - In standby the ibias clamp holds the pin near ground, so a bias source
       that stays on sends its 9 to 11 uA into the clamp, and the standby
       rows feed ibias from a rail of their own, outside the figure.
     - serious
     - Open, for standby as a chip draws it. The datasheet says that the
       standby figures leave the bias source out.
     - None yet.
   * - P2
     - The sequencer keeps clocking in standby, so its data flops and mode
       flop load at every edge while sleep is high, and the standby rows stop
       the clock.
     - serious
     - Open. The datasheet states the standby figures with the clock
       stopped.
     - None yet.
   * - P3
     - data_out is clamped low in standby and after wake holds a value that
       depends on how long the macro slept and on the corner.
     - moderate
     - Open. The datasheet states data_out as undefined from sleep until the
       first read.
     - None yet.
   * - P4
     - macro_standby_hot_ua adds the sequencer's leakage from the
       ff_100C_1v65 Liberty, while the kit's devices leak about 2.4 times
       more at 125 C.
     - moderate
     - Open. The datasheet names the Liberty corner of that term.
     - None yet.
   * - P5
     - A release of reset_n or sleep inside the run flop's recovery window of
       a falling edge starts at either of two edges, and no window is timed.
     - moderate
     - Open. The datasheet says that a release right at a falling edge may
       take either edge.
     - None yet.
   * - P6
     - The planted fault reset_in_latch_enable fails logic_gates by its
       protocol change, not by the race of D1.
     - minor
     - Open, for a fault that keeps the protocol and reopens the race.
     - None yet.
   * - P7
     - The SDF holds the run flop's reset-to-output arcs at 0.000 ns, while
       the Liberty times them at 0.10 to 0.68 ns.
     - minor
     - Open.
     - None yet.
   * - P8
     - mode_change runs at ss and ff with 10 uA, while the tightest case is
       fs, 125 C, 11 uA.
     - moderate
     - Open.
     - None yet.
   * - P9
     - The datasheet's figures predated the faster launch and the tap-1
       buffer, and enable_margin_over_lead_ns no longer measures a race.
     - minor
     - The datasheet and the README take their figures from one clean-clone
       run. The goal stays, open for redefinition.
     - The run named in the datasheet.
   * - P10
     - reset_n held low from time 0 gave the RTL's run flop no edge, so
       outputs stayed unknown through the first high phase.
     - minor
     - Outputs gated by the level of stop as well as run.
     - logic_reset, logic_bench and logic_gates.
