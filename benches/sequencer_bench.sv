// Self-checking bench of the sequencer around the array model, with its own copy of the 16 words
`timescale 1ns / 1ps

module sequencer_bench;

    localparam real FAST_PERIOD = 20.0;
    localparam real LV_PERIOD = 100.0;

    typedef enum logic [1:0] {IDLE, READ, WRITE} command_t;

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
    logic [15:0] data_out;

    sequencer control (.*);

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

    // scoreboard
    logic [15:0] words [16];
    logic        word_known [16];
    logic [15:0] expected_out;
    logic        out_known = 1'b0;
    logic        expected_mode_q;
    logic [3:0]  expected_address_q;
    logic [15:0] expected_data_q;

    // command latched at the last rising edge
    command_t    running = IDLE;
    logic [3:0]  running_address;

    int failures = 0;
    int checks = 0;
    int reads_compared = 0;
    int reads_skipped = 0;

    // fixed-seed word source (xorshift)
    logic [31:0] random_state = 32'h2545_f491;

    function automatic logic [15:0] next_word();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state[23:8];
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    task automatic expect_bit(string name, logic value, logic wanted, string where);
        checks++;
        if (value !== wanted)
            fail($sformatf("%s = %b, expected %b, %s", name, value, wanted, where));
    endtask

    task automatic expect_phases(logic read_phase, logic write_phase, string where);
        expect_bit("precharge_n", precharge_n, read_phase, where);
        expect_bit("read_enable", read_enable, read_phase, where);
        expect_bit("sense_start", sense_start, read_phase, where);
        expect_bit("write_enable", write_enable, write_phase, where);
    endtask

    task automatic expect_registers(string where);
        checks++;
        if (mode_q !== expected_mode_q)
            fail($sformatf("mode_q = %b, expected %b, %s", mode_q, expected_mode_q, where));
        if (address_q !== expected_address_q)
            fail($sformatf("address_q = %h, expected %h, %s", address_q, expected_address_q, where));
        if (data_q !== expected_data_q)
            fail($sformatf("data_q = %h, expected %h, %s", data_q, expected_data_q, where));
    endtask

    function automatic string running_cycle();
        if (running == READ)
            return $sformatf("a read of word %0d", running_address);
        if (running == WRITE)
            return $sformatf("a write of word %0d", running_address);
        return "an idle cycle";
    endfunction

    // What the sequencer must latch at a rising edge, from the pins driven before it
    task automatic take_edge();
        if (!reset_n || enable)
            expected_mode_q = mode;
        if (!reset_n) begin
            expected_address_q = 4'd0;
            expected_data_q = 16'd0;
            running = IDLE;
        end else begin
            if (enable)
                expected_address_q = address;
            if (enable && write)
                expected_data_q = data_in;
            if (!enable)
                running = IDLE;
            else if (write)
                running = WRITE;
            else
                running = READ;
            running_address = address;
        end
    endtask

    // One clock cycle, entered and left a quarter period after a rising edge, so every input
    // keeps a quarter period of setup and hold. The low phase is checked a quarter period after
    // the falling edge and the high phase a quarter period after the next rising edge. A reset
    // asserted here cuts the command still in its high phase.
    task automatic step(command_t command, logic [3:0] word_address = 4'd0,
                        logic [15:0] word = 16'd0, bit hold_reset = 1'b0);
        string where;

        if (hold_reset && reset_n) begin
            reset_n = 1'b0;
            #0.5;
            where = {"just after reset_n fell in ", running_cycle()};
            expect_phases(1'b0, 1'b0, where);
            expect_registers($sformatf("%s (address_q and data_q clear only at an edge)", where));
            if (running == WRITE) begin
                word_known[running_address] = 1'b0;
                $display("note: word %0d was being written when reset cut the write, so it is not checked until it is written again",
                         running_address);
            end
            if (running == READ)
                out_known = 1'b0;
            running = IDLE;
        end else if (!hold_reset) begin
            reset_n = 1'b1;
        end

        // command pins; data_in always changes, so a data_q that loaded on reads would show
        enable = command != IDLE;
        write = command == WRITE;
        address = command == IDLE ? next_word() : word_address;
        data_in = command == WRITE ? word : next_word();

        // low phase of the running cycle
        @(negedge clk);
        #(period / 4);
        where = {"low phase of ", running_cycle()};
        expect_phases(1'b0, 1'b0, where);
        expect_registers(where);
        if (running == READ) begin
            if (word_known[running_address]) begin
                expected_out = words[running_address];
                out_known = 1'b1;
                reads_compared++;
            end else begin
                out_known = 1'b0;
                reads_skipped++;
            end
        end
        if (out_known) begin
            checks++;
            if (data_out !== expected_out) begin
                if (running == READ)
                    fail($sformatf("read of word %0d gave %h, expected %h", running_address, data_out, expected_out));
                else
                    fail($sformatf("data_out = %h changed without a read, expected %h held, %s", data_out, expected_out, where));
            end
        end

        // high phase of the new command
        @(posedge clk);
        take_edge();
        #(period / 4);
        where = {"high phase of ", running_cycle()};
        if (!reset_n)
            where = {where, ", reset_n low"};
        expect_phases(running == READ, running == WRITE, where);
        expect_registers(where);
        if (running == WRITE) begin
            words[running_address] = expected_data_q;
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

    task automatic hold_reset(int cycles);
        for (int i = 0; i < cycles; i++)
            step(IDLE, 4'd0, 16'd0, 1'b1);
    endtask

    task automatic read_all();
        for (int a = 0; a < 16; a++)
            read(a);
    endtask

    // Mode and clock change together at a drive point. The falling edge already scheduled keeps
    // the old half period, so that one cycle is uneven, away from any check.
    task automatic set_mode(logic level);
        mode = level;
        period = level ? LV_PERIOD : FAST_PERIOD;
    endtask

    task automatic section(string name);
        string mode_name;
        mode_name = mode ? "low-voltage" : "fast";
        $display("case: %s (%0s mode, %0.0f MHz)", name, mode_name, 1000.0 / period);
    endtask

    initial begin
        for (int a = 0; a < 16; a++)
            word_known[a] = 1'b0;

        // reset from time 0 in fast mode
        @(posedge clk);
        take_edge();
        #(period / 4);
        section("reset from time 0, mode_q after reset");
        hold_reset(3);

        section("release into idle, write and read every word back to back");
        idle(2);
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
        write_word(4'd0, 16'hffff);
        idle(4);
        read(0);
        read(0);
        write_word(4'd15, 16'h0000);
        read(15);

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

        section("reset in the middle of a read, mode held at 1, released straight into a read");
        read(6);
        hold_reset(2);
        read(6);
        read_all();

        section("reset in the middle of a write, low-voltage mode, word 2");
        write_random(2);
        hold_reset(2);
        idle(1);
        read_all();
        write_random(2);
        read(2);

        section("mode to 0 while reset is held, after a read");
        read(11);
        hold_reset(1);
        set_mode(1'b0);
        hold_reset(2);
        idle(1);
        read_all();

        section("reset in the middle of a write, fast mode, word 9, mode to 1 while reset is held");
        write_random(9);
        hold_reset(1);
        set_mode(1'b1);
        hold_reset(2);
        read(9);
        read_all();
        write_random(9);
        read(9);

        section("mode to 0 in an idle cycle, no reset, then a write first");
        set_mode(1'b0);
        idle(1);
        write_random(4);
        read(4);
        read(5);

        section("reset in the middle of a read, fast mode, released into idle");
        read(12);
        hold_reset(1);
        idle(3);
        read_all();

        section("write of word 7 and read requested while reset is held, neither may start");
        hold_reset(1);
        step(WRITE, 4'd7, ~words[7], 1'b1);
        step(READ, 4'd3, 16'd0, 1'b1);
        idle(1);
        read(7);
        read_all();

        period = LV_PERIOD;
        section("mode changes at access edges, no idle between");
        for (int a = 0; a < 8; a++) begin
            mode = a % 2;
            write_random(a);
            mode = (a + 1) % 2;
            read(a);
        end
        set_mode(1'b0);
        read_all();
        idle(1);

        $display("checks = %0d", checks);
        $display("reads_compared = %0d", reads_compared);
        $display("reads_skipped = %0d", reads_skipped);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
