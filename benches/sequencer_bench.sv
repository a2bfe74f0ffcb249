// Self-checking bench of the sequencer, on the RTL with the array model or on the routed netlist
`timescale 1ns / 1ps

module sequencer_bench;

    localparam real FAST_PERIOD = 20.0;
    localparam real LV_PERIOD = 100.0;

    // Every output has settled this long after the edge or pin that moves it, at 1.4 V and the
    // slow corner included, and a phase output rises this soon after the rising edge.
    localparam real SETTLE = 4.0;

    // Reset and sleep move at least this far from a falling edge, where the run flop takes them,
    // so that the bench's reference and the netlist agree on the edge that releases the outputs.
    localparam real EDGE_CLEARANCE = 1.5;

    typedef enum logic [1:0] {IDLE, READ, WRITE} command_t;
    typedef enum logic [2:0] {NO_EVENT, ASSERT_RESET, RELEASE_RESET, ENTER_SLEEP, LEAVE_SLEEP} pin_event_t;

    // clock
    real  period = FAST_PERIOD;
    logic clk = 1'b0;

    always begin
        #(period / 2) clk = 1'b1;
        #(period / 2) clk = 1'b0;
    end

    // macro pins
    logic        reset_n = 1'b0;
    logic        enable = 1'b0;
    logic        write = 1'b0;
    logic [3:0]  address = 4'd0;
    logic [15:0] data_in = 16'd0;
    logic        mode = 1'b0;
    logic        sleep = 1'b0;

    // sequencer to array
    logic        precharge_n;
    logic        read_enable;
    logic        write_enable;
    logic        sense_start;
    logic        mode_q;
    logic [3:0]  address_q;
    logic [15:0] data_q;

    sequencer control (.*);

`ifdef GATE_LEVEL
    string sdf_file;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file))
            $fatal(1, "sequencer_bench: no +sdf=FILE for the routed netlist");
        $sdf_annotate(sdf_file, control);
    end
`else
    logic [15:0] data_out;

    dingo_bank_array array (
        .precharge_n  (precharge_n),
        .read_enable  (read_enable),
        .write_enable (write_enable),
        .sense_start  (sense_start),
        .mode_q       (mode_q),
        .address_q    (address_q),
        .data_q       (data_q),
        .data_out     (data_out)
    );
`endif

    // checks of the outputs' edges start once power-up reset has settled them
    logic phase_watch = 1'b0;

    int failures = 0;
    int checks = 0;
    int reads_compared = 0;
    int reads_skipped = 0;

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // fixed-seed source of words and window offsets (xorshift)
    logic [31:0] random_state = 32'h2545_f491;

    function automatic logic [31:0] next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    function automatic logic [15:0] next_word();
        logic [31:0] value;
        value = next_random();
        return value[23:8];
    endfunction

    // Inputs change anywhere from the falling edge to a quarter period after it. Every seventh
    // draw takes the start of that window and every eleventh its end.
    int draws = 0;

    function automatic real window_offset(real low_half);
        logic [31:0] value;
        draws++;
        if (draws % 7 == 0)
            return 0.0;
        if (draws % 11 == 0)
            return low_half / 2;
        value = next_random();
        return (low_half / 2) * (value % 1001) / 1000.0;
    endfunction

    // Pin drivers. Each group moves after its own delay from the falling edge that starts a step.
    event        drive;
    logic        next_enable;
    logic        next_write;
    logic [3:0]  next_address;
    logic [15:0] next_data;
    logic        next_mode;
    real         enable_delay;
    real         address_delay;
    real         data_delay;
    real         mode_delay;

    always @(drive) begin
        #(enable_delay);
        enable = next_enable;
        write = next_write;
    end

    always @(drive) begin
        #(address_delay);
        address = next_address;
    end

    always @(drive) begin
        #(data_delay);
        data_in = next_data;
    end

    always @(drive) begin
        #(mode_delay);
        mode = next_mode;
    end

    // reset and sleep, at any time of the step
    event       pin_event;
    event       stop_check;
    pin_event_t event_kind;
    real        event_delay;
    int         events_asked = 0;
    int         events_made = 0;

    always @(pin_event) begin
        #(event_delay);
        events_made++;
        case (event_kind)
            ASSERT_RESET:  reset_n = 1'b0;
            RELEASE_RESET: reset_n = 1'b1;
            ENTER_SLEEP:   sleep = 1'b1;
            LEAVE_SLEEP:   sleep = 1'b0;
            default: ;
        endcase
        if (event_kind == ASSERT_RESET || event_kind == ENTER_SLEEP)
            ->stop_check;
    end

    always @(stop_check) begin
        #(SETTLE);
        checks++;
        if ({precharge_n, read_enable, sense_start, write_enable} !== 4'b0000)
            fail($sformatf("phase outputs %b%b%b%b %0.1f ns after reset or sleep, expected all low",
                           precharge_n, read_enable, sense_start, write_enable, SETTLE));
    end

    // Reference of the run flop: reset or sleep clears it at once, and it follows them at each
    // falling edge. An access starts at a rising edge while it is set and enable is high.
    logic stop_pins;
    logic run_reference = 1'b0;
    real  stop_since = -1.0;

    assign stop_pins = !reset_n || sleep;

    always @(negedge clk)
        run_reference = !stop_pins;

    always @(posedge stop_pins) begin
        run_reference = 1'b0;
        stop_since = $realtime;
    end

    // scoreboard
    logic [15:0] words [16];
    logic        word_known [16];
    logic        expected_mode_q;
    logic [15:0] expected_data_q;
    command_t    running = IDLE;
    logic [3:0]  running_address;
    logic [15:0] running_word;
    int          reads_started = 0;
    int          writes_started = 0;

    // A write or read that reset or sleep cuts leaves its word or data_out unknown.
    logic out_known = 1'b0;
    logic [15:0] expected_out;

    always @(posedge stop_pins) begin
        if (clk === 1'b1 && running == WRITE) begin
            word_known[running_address] = 1'b0;
            $display("note: reset or sleep cut the write of word %0d at %0.3f ns", running_address, $realtime);
        end
        if (clk === 1'b1 && running == READ)
            out_known = 1'b0;
    end

    // Behavioural array, written from address_q and data_q when write_enable falls
    logic [15:0] cells [16];
    logic [3:0]  write_row;
    logic [3:0]  read_row;
    real         write_rise_at = -1.0;
    real         read_rise_at = -1.0;
    real         address_moved_at = -1.0;

    always @(address_q)
        if (write_enable === 1'b1 || read_enable === 1'b1)
            address_moved_at = $realtime;

    always @(posedge write_enable) begin
        write_row = address_q;
        write_rise_at = $realtime;
    end

    always @(negedge write_enable) begin
        if (phase_watch) begin
            checks++;
            if (address_moved_at > write_rise_at && address_moved_at < $realtime)
                fail($sformatf("address_q moved at %0.3f ns, before write_enable fell", address_moved_at));
            if ($isunknown(write_row))
                fail("write with an unknown address_q");
            else
                cells[write_row] = data_q;
        end
    end

    always @(posedge read_enable) begin
        read_row = address_q;
        read_rise_at = $realtime;
    end

    always @(negedge read_enable) begin
        if (phase_watch) begin
            checks++;
            if (address_moved_at > read_rise_at && address_moved_at < $realtime)
                fail($sformatf("address_q moved at %0.3f ns, before read_enable fell", address_moved_at));
        end
    end

    // Every edge of the phase outputs is counted. A rise must come within SETTLE of a rising
    // edge of clk, and a pulse must last the high phase unless reset or sleep cut it.
    localparam int PHASES = 4;
    int   rises [PHASES];
    int   falls [PHASES];
    real  risen_at [PHASES];
    real  clock_rose_at = -1.0;
    real  slowest_rise = 0.0;

    always @(posedge clk)
        clock_rose_at = $realtime;

    function automatic string phase_name(int index);
        case (index)
            0: return "precharge_n";
            1: return "read_enable";
            2: return "sense_start";
            default: return "write_enable";
        endcase
    endfunction

    task automatic phase_edge(int index, logic level);
        if (!phase_watch)
            return;
        if (level !== 1'b0 && level !== 1'b1) begin
            fail($sformatf("%s went to %b", phase_name(index), level));
            return;
        end
        if (level) begin
            rises[index]++;
            risen_at[index] = $realtime;
            if ($realtime - clock_rose_at > slowest_rise)
                slowest_rise = $realtime - clock_rose_at;
            if (clk !== 1'b1 || $realtime - clock_rose_at > SETTLE)
                fail($sformatf("%s rose %0.3f ns after the rising edge", phase_name(index), $realtime - clock_rose_at));
        end else begin
            falls[index]++;
            if (stop_since < risen_at[index] && $realtime - risen_at[index] < period / 2 - SETTLE)
                fail($sformatf("%s pulse of %0.3f ns", phase_name(index), $realtime - risen_at[index]));
        end
    endtask

    always @(precharge_n)  phase_edge(0, precharge_n);
    always @(read_enable)  phase_edge(1, read_enable);
    always @(sense_start)  phase_edge(2, sense_start);
    always @(write_enable) phase_edge(3, write_enable);

    task automatic expect_phases(logic read_phase, logic write_phase, string where);
        checks++;
        if ({precharge_n, read_enable, sense_start} !== {3{read_phase}} || write_enable !== write_phase)
            fail($sformatf("precharge_n, read_enable, sense_start, write_enable = %b%b%b%b, expected %b%b%b%b, %s",
                           precharge_n, read_enable, sense_start, write_enable,
                           read_phase, read_phase, read_phase, write_phase, where));
    endtask

    task automatic expect_registers(string where, logic with_address);
        checks++;
        if (mode_q !== expected_mode_q)
            fail($sformatf("mode_q = %b, expected %b, %s", mode_q, expected_mode_q, where));
        if (data_q !== expected_data_q)
            fail($sformatf("data_q = %h, expected %h, %s", data_q, expected_data_q, where));
        if (with_address && running != IDLE && address_q !== running_address)
            fail($sformatf("address_q = %h, expected %h, %s", address_q, running_address, where));
    endtask

    function automatic string running_cycle();
        if (running == READ)
            return $sformatf("a read of word %0d", running_address);
        if (running == WRITE)
            return $sformatf("a write of word %0d", running_address);
        return "an idle cycle";
    endfunction

    // What the sequencer must take at a rising edge, from the pins and the run reference
    task automatic take_edge();
        if (!run_reference || enable)
            expected_mode_q = mode;
        if (!run_reference)
            expected_data_q = 16'd0;
        else if (enable && write)
            expected_data_q = data_in;
        if (!run_reference || !enable) begin
            running = IDLE;
        end else if (write) begin
            running = WRITE;
            writes_started++;
        end else begin
            running = READ;
            reads_started++;
        end
        running_address = address;
        running_word = data_in;
    endtask

    // One clock cycle, from a falling edge to the next. The command pins move in the window after
    // the falling edge, address and data are unknown while enable is low and data as well during
    // a read, and reset or sleep moves at event_at after the falling edge, in either phase. The
    // low phase is checked a quarter of it after the falling edge, address_q just before the
    // rising edge, and the high phase a quarter period after the rising edge. An assertion of reset
    // or sleep in the high phase comes after that check, since the outputs take up to SETTLE to
    // fall in the netlist.
    task automatic step(command_t command, logic [3:0] word_address = 4'd0, logic [15:0] word = 16'd0,
                        pin_event_t kind = NO_EVENT, real event_at = 0.0, real new_period = 0.0);
        string where;
        real low_half;

        @(negedge clk);
        low_half = period / 2;
        next_enable = command != IDLE;
        next_write = command == WRITE;
        next_address = command == IDLE ? 4'bxxxx : word_address;
        next_data = command == WRITE ? word : 16'hxxxx;
        enable_delay = window_offset(low_half);
        address_delay = window_offset(low_half);
        data_delay = window_offset(low_half);
        mode_delay = window_offset(low_half);
        ->drive;
        if (kind != NO_EVENT) begin
            if (event_at < EDGE_CLEARANCE || event_at > period - EDGE_CLEARANCE)
                $fatal(1, "sequencer_bench: reset or sleep %0.3f ns after a falling edge, nearer than %0.1f ns",
                       event_at, EDGE_CLEARANCE);
            event_kind = kind;
            event_delay = event_at;
            events_asked++;
            ->pin_event;
        end

        // low phase, and the data_out of the read that ended at the falling edge
        #(low_half / 2);
        where = {"low phase after ", running_cycle()};
        expect_phases(1'b0, 1'b0, where);
        expect_registers(where, 1'b0);
`ifndef GATE_LEVEL
        if (running == READ) begin
            if (out_known) begin
                checks++;
                reads_compared++;
                if (data_out !== expected_out)
                    fail($sformatf("read of word %0d gave %h, expected %h", running_address, data_out, expected_out));
            end else begin
                reads_skipped++;
            end
        end else if (out_known) begin
            checks++;
            if (data_out !== expected_out)
                fail($sformatf("data_out = %h changed without a read, expected %h held, %s", data_out, expected_out, where));
        end
`endif

        // A new period takes effect from the rising edge, which the clock has already scheduled.
        if (new_period > 0.0)
            period = new_period;

        #(low_half / 2 - 0.5);
        if (run_reference && enable && command != IDLE) begin
            checks++;
            if (address_q !== word_address)
                fail($sformatf("address_q = %h before the rising edge, expected %h", address_q, word_address));
        end

        // high phase of the new command
        @(posedge clk);
        take_edge();
        if (running == READ) begin
            if (word_known[running_address]) begin
                expected_out = words[running_address];
                out_known = 1'b1;
            end else begin
                out_known = 1'b0;
            end
        end
        #(period / 4);
        where = {"high phase of ", running_cycle()};
        if (!reset_n)
            where = {where, ", reset_n low"};
        if (sleep)
            where = {where, ", sleep high"};
        expect_phases(running == READ && run_reference, running == WRITE && run_reference, where);
        expect_registers(where, 1'b1);
        if (running == READ && word_known[running_address]) begin
            checks++;
            if (cells[running_address] !== words[running_address])
                fail($sformatf("array word %0d holds %h, the bench wrote %h", running_address,
                               cells[running_address], words[running_address]));
        end
        if (running == WRITE && run_reference) begin
            words[running_address] = running_word;
            word_known[running_address] = 1'b1;
        end
    endtask

    task automatic read(logic [3:0] word_address);
        step(READ, word_address);
    endtask

    task automatic write_word(logic [3:0] word_address, logic [15:0] word);
        step(WRITE, word_address, word);
    endtask

    task automatic write_random(logic [3:0] word_address);
        step(WRITE, word_address, next_word());
    endtask

    task automatic idle(int cycles);
        for (int i = 0; i < cycles; i++)
            step(IDLE);
    endtask

    task automatic read_all();
        for (int a = 0; a < 16; a++)
            read(a);
    endtask

    // Mode and clock change together: the mode pin in the window, the period from the next
    // rising edge.
    task automatic set_mode(logic level);
        next_mode = level;
        step(IDLE, 4'd0, 16'd0, NO_EVENT, 0.0, level ? LV_PERIOD : FAST_PERIOD);
    endtask

    task automatic section(string name);
        string mode_name;
        mode_name = next_mode ? "low-voltage" : "fast";
        $display("case: %s (%0s mode, %0.0f MHz)", name, mode_name, 1000.0 / period);
    endtask

    // A write of word_address waits on the pins through two cycles of reset, which is released
    // at release_at after a falling edge, and goes on waiting until the reference has started it.
    task automatic release_with_write(logic [3:0] word_address, logic [15:0] word, real release_at);
        step(WRITE, word_address, word, ASSERT_RESET, 4.0);
        step(WRITE, word_address, word);
        step(WRITE, word_address, word, RELEASE_RESET, release_at);
        step(WRITE, word_address, word);
        step(WRITE, word_address, word);
    endtask

    real releases [8];
    int  expected_edges;

    initial begin
        for (int a = 0; a < 16; a++) begin
            word_known[a] = 1'b0;
            cells[a] = 16'hxxxx;
        end
        for (int i = 0; i < PHASES; i++) begin
            rises[i] = 0;
            falls[i] = 0;
            risen_at[i] = -1.0;
        end
        next_mode = 1'b0;
        releases = '{1.5, 4.0, 6.5, 9.7, 10.3, 12.5, 15.0, 18.0};

        // reset held from power-up
        #(SETTLE);
        phase_watch = 1'b1;
        @(posedge clk);
        take_edge();
        section("reset from power-up, mode_q after reset");
        idle(3);

        section("release in the low phase, write and read every word back to back");
        step(IDLE, 4'd0, 16'd0, RELEASE_RESET, 4.0);
        idle(1);
        for (int a = 0; a < 16; a++)
            write_random(a);
        read_all();

        section("read right after a write to the same word and to another word");
        for (int a = 0; a < 16; a++) begin
            write_random(a);
            read(a);
            write_random((a + 7) % 16);
            read(a);
            read((a + 7) % 16);
        end

        section("idle cycles between and among accesses");
        for (int a = 0; a < 16; a++) begin
            write_random(15 - a);
            idle(a % 3);
            read(15 - a);
            idle((a + 1) % 3);
            read(a);
        end

        // Release offsets after the falling edge, 1.5 to 9.7 ns in the low phase and 10.3 to
        // 18 ns, the high phase of 50 MHz. The release 5 ns into the high phase with a write
        // waiting is the case that a latch enabled by reset turned into a write of 0000 to word 0.
        section("reset released at several offsets in both phases with a write waiting");
        write_word(4'd0, 16'hffff);
        for (int i = 0; i < 8; i++) begin
            write_word(4'd3, next_word());
            release_with_write(4'd3, next_word(), releases[i]);
            read(4'd0);
            read(4'd3);
            read(4'd2);
        end

        section("reset in the middle of a write and a read, released into a read");
        write_random(2);
        step(WRITE, 4'd9, next_word(), ASSERT_RESET, FAST_PERIOD / 2 + 6.5);
        idle(2);
        step(READ, 4'd9, 16'd0, RELEASE_RESET, FAST_PERIOD / 2 + 3.0);
        read(9);
        read(2);
        step(READ, 4'd2, 16'd0, ASSERT_RESET, FAST_PERIOD / 2 + 6.5);
        step(IDLE, 4'd0, 16'd0, RELEASE_RESET, 6.0);
        read_all();
        write_random(9);
        read(9);

        section("mode to 1 in an idle cycle, no reset (mode_q holds until the next access)");
        set_mode(1'b1);
        idle(2);
        read(3);
        for (int a = 0; a < 16; a++) begin
            write_random(a);
            read(a);
            idle(a % 2);
        end
        read_all();

        section("reset in the middle of a write, low-voltage mode, mode held at 1");
        write_random(5);
        step(WRITE, 4'd6, next_word(), ASSERT_RESET, LV_PERIOD / 2 + 10.0);
        idle(2);
        step(IDLE, 4'd0, 16'd0, RELEASE_RESET, 30.0);
        read(5);
        read_all();

        section("mode to 0 while reset is held");
        step(IDLE, 4'd0, 16'd0, ASSERT_RESET, 20.0);
        set_mode(1'b0);
        idle(2);
        step(READ, 4'd11, 16'd0, RELEASE_RESET, 7.0);
        read(11);
        read_all();

        section("sleep entered while idle, left in the low phase");
        step(IDLE, 4'd0, 16'd0, ENTER_SLEEP, 6.0);
        idle(3);
        step(IDLE, 4'd0, 16'd0, LEAVE_SLEEP, 3.0);
        read_all();

        section("sleep entered and left with a write waiting, in the high and the low phase");
        write_random(12);
        step(WRITE, 4'd12, next_word(), ENTER_SLEEP, 3.0);
        step(WRITE, 4'd12, next_word());
        step(WRITE, 4'd12, next_word(), LEAVE_SLEEP, FAST_PERIOD / 2 + 5.0);
        step(WRITE, 4'd12, next_word());
        read(12);
        step(READ, 4'd13, 16'd0, ENTER_SLEEP, FAST_PERIOD / 2 + 6.5);
        step(WRITE, 4'd13, next_word());
        step(WRITE, 4'd13, next_word(), LEAVE_SLEEP, 5.0);
        step(WRITE, 4'd13, next_word());
        step(WRITE, 4'd13, next_word());
        read(13);
        read(12);

        section("mode change and reset during standby");
        step(IDLE, 4'd0, 16'd0, ENTER_SLEEP, 4.0);
        set_mode(1'b1);
        step(IDLE, 4'd0, 16'd0, ASSERT_RESET, 20.0);
        idle(1);
        step(IDLE, 4'd0, 16'd0, RELEASE_RESET, 30.0);
        idle(1);
        step(READ, 4'd7, 16'd0, LEAVE_SLEEP, 10.0);
        read(7);
        read_all();

        section("write of word 7 and read requested while reset is held, neither may start");
        step(IDLE, 4'd0, 16'd0, ASSERT_RESET, 20.0);
        step(WRITE, 4'd7, ~words[7]);
        step(READ, 4'd3);
        step(IDLE, 4'd0, 16'd0, RELEASE_RESET, 30.0);
        read(7);

        section("mode changes at access edges, no idle between");
        for (int a = 0; a < 8; a++) begin
            next_mode = a % 2;
            write_random(a);
            next_mode = (a + 1) % 2;
            read(a);
        end
        set_mode(1'b0);
        read_all();
        idle(2);

        checks++;
        if (events_made != events_asked)
            fail($sformatf("%0d of %0d reset and sleep events were made", events_made, events_asked));

        // every edge of the phase outputs against the accesses started
        for (int i = 0; i < PHASES; i++) begin
            expected_edges = i == 3 ? writes_started : reads_started;
            checks++;
            if (rises[i] != expected_edges || falls[i] != expected_edges)
                fail($sformatf("%s rose %0d and fell %0d times for %0d accesses", phase_name(i),
                               rises[i], falls[i], expected_edges));
        end

        $display("checks = %0d", checks);
        $display("slowest_phase_rise_ps = %0d", $rtoi(slowest_rise * 1000.0));
        $display("reads_started = %0d", reads_started);
        $display("writes_started = %0d", writes_started);
        $display("reads_compared = %0d", reads_compared);
        $display("reads_skipped = %0d", reads_skipped);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
