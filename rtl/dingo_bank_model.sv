// Real-number model of the dingo-bank macro. The array holds the 16 words as bits and turns every
// read into the voltage of each read bitline at sense enable: the read stack's current and the
// leakage of the 15 other cells on the rbl capacitance, compared with vref plus the latch offset of
// the column. The latch resolves in a time that grows as the input difference shrinks, so a weak
// read is slow, and a read whose signal is below the offset gives the wrong bit.
//
// Times are in ns, voltages in V, currents in A and capacitances in F. Every parameter is a real,
// and the defaults are the model bench's block figures at tt, 27 C and 1.8 V in fast mode (tap_lv_ns
// at 1.5 V). A run at another corner or supply overrides them all together.

`timescale 1ns / 1fs

module dingo_bank_array #(
    parameter real supply = 1.8,

    // periphery
    parameter real decoder_delay_ns = 0.567,
    parameter real tap_fast_ns = 1.484,
    parameter real tap_lv_ns = 2.306,
    // an estimate, not a block run, since a write has the whole high phase of the clock
    parameter real write_delay_ns = 0.5,

    // read bitline
    parameter real rbl_capacitance_f = 67.2e-15,
    parameter real read_current_a = 508e-6,
    parameter real read_current_half_a = 462e-6,
    parameter real read_current_quarter_a = 361e-6,
    parameter real leakage_current_a = 38e-12,

    // sense latch
    parameter real vref_v = 1.260,
    parameter real offset_mean_v = -0.58e-3,
    // Pelgrom's law on the input pair with the kit's nfet_01v8 threshold constant. The
    // regenerative nfets are left out, so the circuit's own spread is about twice this.
    parameter real offset_sigma_v = 2.68e-3,
    parameter real offset_seed = 1.0,
    parameter real resolve_one_ns = 0.287,
    parameter real resolve_one_tau_ns = 0.040,
    parameter real resolve_zero_ns = 0.314,
    parameter real resolve_zero_tau_ns = 0.027
) (
    input  logic        precharge_n,
    input  logic        read_enable,
    input  logic        write_enable,
    input  logic        sense_start,
    input  logic        mode_q,
    input  logic [3:0]  address_q,
    input  logic [15:0] data_q,
    output logic [15:0] data_out
);

    localparam real step_ns = 0.001;
    localparam real smallest_input_v = 1e-6;

    logic [15:0] memory [0:15];
    real offset_v [0:15];

    real release_ns;
    real wordline_ns;
    logic [3:0] read_address;

    // Figures of the last read, for the macro's report and for benches
    real sense_ns;
    real settle_ns;
    real rbl_one_v;
    real rbl_zero_v;
    real margin_v;
    event read_done;

    // Latch offset of each column, mean plus a seeded Gaussian draw
    integer seed;
    initial begin
        seed = $rtoi(offset_seed);
        for (int column = 0; column < 16; column++)
            offset_v[column] = offset_mean_v + offset_sigma_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
        data_out = 16'hxxxx;
        release_ns = 0.0;
        wordline_ns = 0.0;
    end

    // parameter checks
    initial begin
        if (!(supply > 0.0 && rbl_capacitance_f > 0.0 && read_current_a > 0.0
              && read_current_half_a > 0.0 && read_current_quarter_a > 0.0 && leakage_current_a >= 0.0
              && vref_v > 0.0 && vref_v < supply && offset_sigma_v >= 0.0
              && decoder_delay_ns > 0.0 && tap_fast_ns > 0.0 && tap_lv_ns > 0.0
              && resolve_one_ns > 0.0 && resolve_zero_ns > 0.0
              && resolve_one_tau_ns >= 0.0 && resolve_zero_tau_ns >= 0.0))
            $fatal(1, "dingo_bank_array: parameter out of range (supply %g V, rbl %g F, read %g A, vref %g V)",
                   supply, rbl_capacitance_f, read_current_a, vref_v);
    end

    // Read-stack current against rbl voltage, piecewise linear through the block-run points and
    // to zero at 0 V
    function automatic real stack_current(input real rbl_v);
        real x;
        x = rbl_v / supply;
        if (x <= 0.0)
            return 0.0;
        else if (x < 0.25)
            return read_current_quarter_a * x / 0.25;
        else if (x < 0.5)
            return read_current_quarter_a + (read_current_half_a - read_current_quarter_a) * (x - 0.25) / 0.25;
        else if (x < 1.0)
            return read_current_half_a + (read_current_a - read_current_half_a) * (x - 0.5) / 0.5;
        else
            return read_current_a;
    endfunction

    // rbl at sense enable: droop from precharge release, and the stack's discharge from the
    // wordline edge if the cell holds a 0
    function automatic real rbl_at_sense(input logic stored, input real release_at, input real wordline_at,
                                         input real sense_at);
        real rbl_v, now_ns, current_a;
        rbl_v = supply;
        for (now_ns = release_at; now_ns < sense_at; now_ns += step_ns) begin
            current_a = leakage_current_a;
            if (stored == 1'b0 && now_ns >= wordline_at)
                current_a += stack_current(rbl_v);
            rbl_v -= current_a * step_ns * 1.0e-9 / rbl_capacitance_f;
            if (rbl_v < 0.0)
                rbl_v = 0.0;
        end
        return rbl_v;
    endfunction

    // Regenerative latch: each e-fold of input difference costs one time constant
    function automatic real resolve_ns(input real input_v);
        real size;
        size = (input_v < 0.0) ? -input_v : input_v;
        if (size < smallest_input_v)
            size = smallest_input_v;
        if (input_v > 0.0)
            return resolve_one_ns + resolve_one_tau_ns * $ln(supply / size);
        else
            return resolve_zero_ns + resolve_zero_tau_ns * $ln(supply / size);
    endfunction

    // write, once the write wordline is up
    always @(posedge write_enable) begin
        #(decoder_delay_ns + write_delay_ns);
        if (write_enable === 1'b1)
            memory[address_q] = data_q;
    end

    // read phases
    always @(posedge precharge_n)
        release_ns = $realtime;

    // The row is taken when the wordline rises. address_q can change in the same time step as
    // read_enable, so sampling it at the enable edge would race with the sequencer's flops.
    always @(posedge read_enable) begin
        wordline_ns = $realtime + decoder_delay_ns;
        #(decoder_delay_ns);
        read_address = address_q;
    end

    always @(posedge sense_start) begin : sense
        real tap_ns, input_v, delay_ns, latest_ns, smallest_v;
        logic [15:0] word;
        logic decision;

        tap_ns = (mode_q === 1'b1) ? tap_lv_ns : tap_fast_ns;
        #(tap_ns);
        if (sense_start === 1'b1) begin
            sense_ns = $realtime;
            word = memory[read_address];
            rbl_one_v = rbl_at_sense(1'b1, release_ns, wordline_ns, sense_ns);
            rbl_zero_v = rbl_at_sense(1'b0, release_ns, wordline_ns, sense_ns);
            latest_ns = 0.0;
            smallest_v = supply;
            for (int column = 0; column < 16; column++) begin
                if (word[column] === 1'b1)
                    input_v = rbl_one_v - vref_v - offset_v[column];
                else
                    input_v = rbl_zero_v - vref_v - offset_v[column];
                decision = (input_v > 0.0);
                if (word[column] !== 1'b0 && word[column] !== 1'b1)
                    decision = 1'bx;
                delay_ns = resolve_ns(input_v);
                data_out[column] <= #(delay_ns) decision;
                if (delay_ns > latest_ns)
                    latest_ns = delay_ns;
                if ((input_v < 0.0 ? -input_v : input_v) < smallest_v)
                    smallest_v = (input_v < 0.0) ? -input_v : input_v;
            end
            margin_v = smallest_v;
            #(latest_ns);
            settle_ns = $realtime;
            ->read_done;
        end
    end

endmodule


module dingo_bank_model #(
    parameter real supply = 1.8,

    // sequencer clock to control outputs, at the buffers after the bridges
    parameter real clock_to_control_ns = 1.704,
    parameter real clock_to_sense_start_ns = 1.620,

    parameter real decoder_delay_ns = 0.567,
    parameter real tap_fast_ns = 1.484,
    parameter real tap_lv_ns = 2.306,
    parameter real write_delay_ns = 0.5,
    parameter real rbl_capacitance_f = 67.2e-15,
    parameter real read_current_a = 508e-6,
    parameter real read_current_half_a = 462e-6,
    parameter real read_current_quarter_a = 361e-6,
    parameter real leakage_current_a = 38e-12,
    parameter real vref_v = 1.260,
    parameter real offset_mean_v = -0.58e-3,
    parameter real offset_sigma_v = 2.68e-3,
    parameter real offset_seed = 1.0,
    parameter real resolve_one_ns = 0.287,
    parameter real resolve_one_tau_ns = 0.040,
    parameter real resolve_zero_ns = 0.314,
    parameter real resolve_zero_tau_ns = 0.027
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [15:0] data_in,
    input  logic        mode,
    input  logic        sleep,
    output logic [15:0] data_out
);

    logic        precharge_n_seq, read_enable_seq, write_enable_seq, sense_start_seq, mode_q_seq;
    logic [3:0]  address_q_seq;
    logic [15:0] data_q_seq;

    logic        precharge_n, read_enable, write_enable, sense_start, mode_q;
    logic [3:0]  address_q;
    logic [15:0] data_q;

    sequencer control (
        .clk(clk),
        .reset_n(reset_n),
        .enable(enable),
        .write(write),
        .address(address),
        .data_in(data_in),
        .mode(mode),
        .sleep(sleep),
        .precharge_n(precharge_n_seq),
        .read_enable(read_enable_seq),
        .write_enable(write_enable_seq),
        .sense_start(sense_start_seq),
        .mode_q(mode_q_seq),
        .address_q(address_q_seq),
        .data_q(data_q_seq)
    );

    // clock-to-output delays
    assign #(clock_to_control_ns) precharge_n = precharge_n_seq;
    assign #(clock_to_control_ns) read_enable = read_enable_seq;
    assign #(clock_to_control_ns) write_enable = write_enable_seq;
    assign #(clock_to_control_ns) mode_q = mode_q_seq;
    assign #(clock_to_control_ns) address_q = address_q_seq;
    assign #(clock_to_control_ns) data_q = data_q_seq;
    assign #(clock_to_sense_start_ns) sense_start = sense_start_seq;

    dingo_bank_array #(
        .supply(supply),
        .decoder_delay_ns(decoder_delay_ns),
        .tap_fast_ns(tap_fast_ns),
        .tap_lv_ns(tap_lv_ns),
        .write_delay_ns(write_delay_ns),
        .rbl_capacitance_f(rbl_capacitance_f),
        .read_current_a(read_current_a),
        .read_current_half_a(read_current_half_a),
        .read_current_quarter_a(read_current_quarter_a),
        .leakage_current_a(leakage_current_a),
        .vref_v(vref_v),
        .offset_mean_v(offset_mean_v),
        .offset_sigma_v(offset_sigma_v),
        .offset_seed(offset_seed),
        .resolve_one_ns(resolve_one_ns),
        .resolve_one_tau_ns(resolve_one_tau_ns),
        .resolve_zero_ns(resolve_zero_ns),
        .resolve_zero_tau_ns(resolve_zero_tau_ns)
    ) array (
        .precharge_n(precharge_n),
        .read_enable(read_enable),
        .write_enable(write_enable),
        .sense_start(sense_start),
        .mode_q(mode_q),
        .address_q(address_q),
        .data_q(data_q),
        .data_out(data_out)
    );

    // access report, clock edge at the pin to the last data_out settled
    real read_clock_ns;
    logic [3:0] read_address;

    always @(posedge clk)
        if (reset_n === 1'b1 && enable === 1'b1 && write === 1'b0) begin
            read_clock_ns = $realtime;
            read_address = address;
        end

    // the last data_out bit lands in the NBA region of this time step, so wait 1 fs
    always @(array.read_done) begin
        #(1e-6);
        $display("model read address %0d data %04h access_ns %.4f margin_mv %.2f rbl_one_v %.4f rbl_zero_v %.4f mode %0d",
                 read_address, data_out, array.settle_ns - read_clock_ns,
                 1000.0 * array.margin_v, array.rbl_one_v, array.rbl_zero_v, mode_q);
    end

endmodule
