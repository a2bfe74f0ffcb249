// Access sequencer of the dingo-bank macro. It latches the command at the rising clock edge and
// drives the array's control phases for the high half of the cycle: a read releases precharge and
// raises read_enable and sense_start, a write raises write_enable while the read bitlines stay
// precharged. The phase outputs are the clock gated by latches that are open while clk is low, and
// reset or sleep holds them low at once through a flop that lets them go only at a falling edge.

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

    // Reset and sleep clear run at once, which holds the phase outputs low. run sets again only
    // at a falling edge, while clk holds the outputs low, so a release in either phase starts
    // nothing before the next rising edge, and a flop that goes metastable there has half a
    // period to settle. Reset stays out of the latches, since Yosys folds it into their enable.
    logic stop;
    logic run;

    assign stop = !reset_n || sleep;

    always_ff @(negedge clk or posedge stop) begin
        if (stop)
            run <= 1'b0;
        else
            run <= 1'b1;
    end

    // The flop's clear is a level in the gates, but a stop held from time 0 gives the RTL no
    // edge, so the outputs take the level of stop as well as run.
    logic held;

    assign held = stop || !run;

    // phase gates, open while clk is low
    logic read_gate;
    logic write_gate;

    always_latch begin
        if (!clk) begin
            read_gate  = enable & ~write;
            write_gate = enable & write;
        end
    end

    // precharge_n is high, precharge off, for the read phase only
    assign read_enable  = clk & read_gate & ~held;
    assign sense_start  = clk & read_gate & ~held;
    assign precharge_n  = clk & read_gate & ~held;
    assign write_enable = clk & write_gate & ~held;

    // The address passes while clk is low, so it has settled before the rising edge, as the
    // phase gates have, and the phase outputs need not wait for a flop.
    always_latch begin
        if (!clk)
            address_q = address;
    end

    // Mode loads at every rising edge while held, in reset or sleep and until the falling edge
    // that ends them, as well as at each access, so the first read after reset already uses the
    // low-voltage tap when mode is held at 1.
    always_ff @(posedge clk) begin
        if (held || enable)
            mode_q <= mode;
    end

    // The write data takes its own gated clock, which runs only for writes and while held:
    // the 16 data flops are most of the sequencer's clock load.
    logic data_gate;
    logic data_clock;

    always_latch begin
        if (!clk)
            data_gate = held | (enable & write);
    end

    assign data_clock = clk & data_gate;

    always_ff @(posedge data_clock) begin
        if (held)
            data_q <= 16'd0;
        else
            data_q <= data_in;
    end

endmodule
