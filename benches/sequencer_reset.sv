// Reset test of the sequencer: every output must be a known level under reset and after it.
`timescale 1ns / 1ps

module sequencer_reset;

    localparam real PERIOD = 20.0;

    logic        clk = 1'b0;
    logic        reset_n = 1'b1;
    logic        enable = 1'b0;
    logic        write = 1'b0;
    logic [3:0]  address = 4'd0;
    logic [15:0] data_in = 16'd0;
    logic        mode = 1'b0;
    logic        sleep = 1'b0;

    logic        precharge_n;
    logic        read_enable;
    logic        write_enable;
    logic        sense_start;
    logic        mode_q;
    logic [3:0]  address_q;
    logic [15:0] data_q;

    sequencer dut (.*);

    // Power-up: reset_n low from time 0 over the first rising edge, with mode at 1, once with
    // enable low and once with enable high. A level that a variable starts at is no edge, so
    // only a clear held as a level makes the outputs known here.
    logic        power_up_clk = 1'b0;
    logic        power_up_reset_n = 1'b0;
    logic [1:0]  power_up_enable = 2'b10;
    wire  [1:0][24:0] power_up_outputs;
    logic [24:0] power_up_unknown [2] = '{'0, '0};

    for (genvar k = 0; k < 2; k++) begin : power_up
        sequencer dut (
            .clk          (power_up_clk),
            .reset_n      (power_up_reset_n),
            .enable       (power_up_enable[k]),
            .write        (1'b0),
            .address      (4'd0),
            .data_in      (16'd0),
            .mode         (1'b1),
            .sleep        (1'b0),
            .precharge_n  (power_up_outputs[k][0]),
            .read_enable  (power_up_outputs[k][1]),
            .write_enable (power_up_outputs[k][2]),
            .sense_start  (power_up_outputs[k][3]),
            .mode_q       (power_up_outputs[k][4]),
            .address_q    (power_up_outputs[k][8:5]),
            .data_q       (power_up_outputs[k][24:9])
        );
    end

    // one flag a bit, so each unknown bit counts once however often it is seen
    logic [24:0] unknown_seen = '0;
    int          checks = 0;

    function automatic string bit_name(int index);
        if (index == 0) return "precharge_n";
        if (index == 1) return "read_enable";
        if (index == 2) return "write_enable";
        if (index == 3) return "sense_start";
        if (index == 4) return "mode_q";
        if (index < 9) return $sformatf("address_q[%0d]", index - 5);
        return $sformatf("data_q[%0d]", index - 9);
    endfunction

    function automatic logic [24:0] outputs();
        return {data_q, address_q, mode_q, sense_start, write_enable, read_enable, precharge_n};
    endfunction

    // the first count bits of value that are unknown, each printed
    function automatic logic [24:0] unknown_bits(logic [24:0] value, int count, string where);
        logic [24:0] found = '0;
        for (int i = 0; i < count; i++) begin
            if ($isunknown(value[i])) begin
                $display("unknown %s = %b %s, at %0.1f ns", bit_name(i), value[i], where, $realtime);
                found[i] = 1'b1;
            end
        end
        return found;
    endfunction

    task automatic check(string where, int count);
        checks++;
        unknown_seen |= unknown_bits(outputs(), count, where);
    endtask

    task automatic check_power_up(string where, int count);
        checks++;
        for (int k = 0; k < 2; k++)
            power_up_unknown[k] |= unknown_bits(power_up_outputs[k], count, $sformatf("%s, enable %0d", where, k));
    endtask

    initial begin
        #1 check_power_up("under reset from time 0, before any clock edge", 4);
        #(PERIOD / 2 - 1) power_up_clk = 1'b1;
        #(PERIOD / 4) check_power_up("under reset from time 0, first high phase", 25);
        #(PERIOD / 4) power_up_clk = 1'b0;
        #0.1 check_power_up("under reset from time 0, at the falling edge after the first rising edge", 25);
    end

    initial begin
        // reset asserted by an edge just after time 0, clock still low
        #0.001 reset_n = 1'b0;
        #1;
        check("under reset, before any clock edge", 4);

        // a few clock cycles with reset held
        for (int cycle = 0; cycle < 3; cycle++) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 4) check($sformatf("under reset, clock high in cycle %0d", cycle), 25);
            #(PERIOD / 4) clk = 1'b0;
            #(PERIOD / 4) check($sformatf("under reset, clock low in cycle %0d", cycle), 25);
            #(PERIOD / 4);
        end

        // release in the low phase, then one idle cycle
        reset_n = 1'b1;
        #(PERIOD / 4) check("after release, clock low", 25);
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 4) check("after release, idle cycle, clock high", 25);
        #(PERIOD / 4) clk = 1'b0;

        // a read, cut by reset in its high phase
        enable = 1'b1;
        address = 4'd5;
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 4) check("during a read", 25);
        reset_n = 1'b0;
        #0.1 check("at once after reset_n fell in a read, before the next edge", 4);
        #(PERIOD / 4 - 0.1) clk = 1'b0;
        enable = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 4) check("under reset after a cut read, clock high", 25);
        reset_n = 1'b1;
        #(PERIOD / 4) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 4) check("after the second release, clock high", 25);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d",
                 $countones(unknown_seen) + $countones(power_up_unknown[0]) + $countones(power_up_unknown[1]));
        $finish;
    end

endmodule
