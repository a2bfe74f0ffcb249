// Switching activity for the sequencer's power report: alternating write and read at 50 MHz,
// address by address, with checkerboard data, after one reset cycle.
`timescale 1ns / 1ps

module activity_tb;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        enable = 1'b0;
    logic        write = 1'b0;
    logic [3:0]  address = 4'd0;
    logic [15:0] data_in = 16'd0;
    logic        mode = 1'b0;
    logic        sleep = 1'b0;
    logic        precharge_n, read_enable, write_enable, sense_start, mode_q;
    logic [3:0]  address_q;
    logic [15:0] data_q;

    sequencer sequencer (.*);

    always #10 clk = ~clk;

    // inputs change at the falling edge, as at the macro pins
    initial begin
        @(negedge clk);
        reset_n = 1'b1;
        enable = 1'b1;
        $dumpfile("activity.vcd");
        $dumpvars(0, sequencer);
        for (int cycle = 0; cycle < 48; cycle++) begin
            write = (cycle % 2) == 0;
            address = 4'((cycle / 2) % 16);
            data_in = address[0] ? 16'haaaa : 16'h5555;
            @(negedge clk);
        end
        $finish;
    end

endmodule
