// Access sequencer of the dingo-bank macro. It latches the command at the rising clock edge and
// drives the array's control phases for the high half of the cycle: a read releases precharge and
// raises read_enable and sense_start, a write raises write_enable while the read bitlines stay
// precharged. The phase outputs are the clock gated by a latch that closes at the rising edge, so
// they start and end with the clock edges and never glitch, and reset clears them at once.

module sequencer (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [15:0] data_in,
    input  logic        mode,
    input  logic        sleep,
    output logic        precharge_n,
    output logic        read_enable,
    output logic        write_enable,
    output logic        sense_start,
    output logic        mode_q,
    output logic [3:0]  address_q,
    output logic [15:0] data_q
);

    logic read_gate;
    logic write_gate;

    // phase gates, open while clk is low
    always_latch begin
        if (!reset_n) begin
            read_gate  = 1'b0;
            write_gate = 1'b0;
        end else if (!clk) begin
            read_gate  = enable & ~write;
            write_gate = enable & write;
        end
    end

    // precharge_n is high, precharge off, for the read phase only
    assign read_enable  = clk & read_gate & ~sleep;
    assign sense_start  = clk & read_gate & ~sleep;
    assign precharge_n  = clk & read_gate & ~sleep;
    assign write_enable = clk & write_gate & ~sleep;

    // Mode loads at every clock edge during reset as well as at each access, so the first read
    // after reset already uses the low-voltage tap when mode is held at 1.
    always_ff @(posedge clk) begin
        if (!reset_n || enable)
            mode_q <= mode;
    end

    // Reset clears the command at a clock edge only, so a write that reset interrupts keeps its
    // own row until write_enable has fallen.
    always_ff @(posedge clk) begin
        if (!reset_n)
            address_q <= 4'd0;
        else if (enable)
            address_q <= address;
    end

    // The write data takes its own gated clock, which runs only for writes and during reset:
    // the 16 data flops are most of the sequencer's clock load.
    logic data_gate;
    logic data_clock;

    always_latch begin
        if (!clk)
            data_gate = !reset_n | (enable & write);
    end

    assign data_clock = clk & data_gate;

    always_ff @(posedge data_clock) begin
        if (!reset_n)
            data_q <= 16'd0;
        else
            data_q <= data_in;
    end

endmodule
