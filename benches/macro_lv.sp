* dingo-bank checkerboard march, low-voltage mode at 10 MHz
.include $ROOT/cells/dingo_bank.spice
.include $ROOT/tests/cases/march_lv.spice

vsupply vdd 0 {vdd_lv}
* delay-line bias from its own rail, so that it stays out of the supply current
vbias_rail bias_rail 0 {vdd_lv}
ibias_source bias_rail ibias 10u

* standby off
rsleep sleep 0 300

xbank clk reset_n enable write address0 address1 address2 address3
+ data_in0 data_in1 data_in2 data_in3 data_in4 data_in5 data_in6 data_in7 data_in8 data_in9 data_in10 data_in11 data_in12 data_in13 data_in14 data_in15
+ data_out0 data_out1 data_out2 data_out3 data_out4 data_out5 data_out6 data_out7 data_out8 data_out9 data_out10 data_out11 data_out12 data_out13 data_out14 data_out15
+ mode sleep ibias vdd 0 dingo_bank supply={vdd_lv}

* output loads
cload0 data_out0 0 10f
cload1 data_out1 0 10f
cload2 data_out2 0 10f
cload3 data_out3 0 10f
cload4 data_out4 0 10f
cload5 data_out5 0 10f
cload6 data_out6 0 10f
cload7 data_out7 0 10f
cload8 data_out8 0 10f
cload9 data_out9 0 10f
cload10 data_out10 0 10f
cload11 data_out11 0 10f
cload12 data_out12 0 10f
cload13 data_out13 0 10f
cload14 data_out14 0 10f
cload15 data_out15 0 10f

.save v(data_out0) v(data_out1) v(data_out2) v(data_out3) v(data_out4) v(data_out5) v(data_out6) v(data_out7) v(data_out8) v(data_out9) v(data_out10) v(data_out11) v(data_out12) v(data_out13) v(data_out14) v(data_out15) 
* KLU factors this matrix in a fifth of the time of the default solver, and bypass skips
* the devices of idle rows, which saves about a third of each iteration.
.option klu bypass=1
* A 10 ns step cap lets the idle part of each cycle pass in a few points, while the edges of
* every access still set their own short steps.
.tran 0.1n {stimulus_stop} 0 10n

.control
.include $ROOT/tests/cases/march_lv_expected.spice

* A progress line at each tenth of the run, which `make march` shows while it runs
let run_length = sample_time[read_count - 1]
let checkpoint = run_length / 10
stop when time > $&checkpoint
run
repeat 9
  let reached_ns = floor(1e9 * checkpoint)
  let length_ns = floor(1e9 * run_length)
  echo simulated $&reached_ns of $&length_ns ns
  delete all
  let checkpoint = checkpoint + run_length / 10
  if checkpoint < run_length
    stop when time > $&checkpoint
  end
  resume
end
rusage totiter traniter tranpoints trantime
let half = @vsupply[dc] / 2

* wrong bits over every read
* Bits are counted as read back right, so that a read which cannot be measured, or an expected
* word that is missing, counts as wrong. The march holds 32 reads of 16 bits.
let correct = 0
let unmeasured = 0
let read_index = 0
repeat $&read_count
  let sample_at = sample_time[read_index]
  let word = expected_word[read_index]
  let bit = 0
  repeat 16
    let level = -1
    meas tran level find v(data_out$&bit) at=$&sample_at
    let expected = floor(word / 2) * 2 lt word
    let word = floor(word / 2)
    if level lt -0.5
      let unmeasured = unmeasured + 1
    else
      if (level gt half) eq expected
        let correct = correct + 1
      end
    end
    let bit = bit + 1
  end
  let read_index = read_index + 1
end
let errors = 32 * 16 - correct
print unmeasured
print errors
.endc
.end
