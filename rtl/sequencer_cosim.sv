// Sequencer behind one input and one output vector for ngspice's d_cosim.
// d_cosim maps the first node of an instance to the most significant bit, so the vectors are
// reversed here and node[i] is the i-th node in the netlist.

module sequencer_cosim (
    input  logic [25:0] pins_in,
    output logic [24:0] pins_out
);

    logic [25:0] node_in;
    logic [24:0] node_out;

    always_comb begin
        for (int i = 0; i < 26; i++)
            node_in[i] = pins_in[25 - i];
        for (int i = 0; i < 25; i++)
            pins_out[24 - i] = node_out[i];
    end

    // clk reset_n enable write address0..3 data_in0..15 mode sleep
    logic [3:0]  address;
    logic [15:0] data_in;

    always_comb begin
        for (int i = 0; i < 4; i++)
            address[i] = node_in[4 + i];
        for (int i = 0; i < 16; i++)
            data_in[i] = node_in[8 + i];
    end

    logic        precharge_n;
    logic        read_enable;
    logic        write_enable;
    logic        sense_start;
    logic        mode_q;
    logic [3:0]  address_q;
    logic [15:0] data_q;

    sequencer core (
        .clk          (node_in[0]),
        .reset_n      (node_in[1]),
        .enable       (node_in[2]),
        .write        (node_in[3]),
        .address      (address),
        .data_in      (data_in),
        .mode         (node_in[24]),
        .sleep        (node_in[25]),
        .precharge_n  (precharge_n),
        .read_enable  (read_enable),
        .write_enable (write_enable),
        .sense_start  (sense_start),
        .mode_q       (mode_q),
        .address_q    (address_q),
        .data_q       (data_q)
    );

    // precharge_n read_enable write_enable sense_start mode_q address_q0..3 data_q0..15
    always_comb begin
        node_out[0] = precharge_n;
        node_out[1] = read_enable;
        node_out[2] = write_enable;
        node_out[3] = sense_start;
        node_out[4] = mode_q;
        for (int i = 0; i < 4; i++)
            node_out[5 + i] = address_q[i];
        for (int i = 0; i < 16; i++)
            node_out[9 + i] = data_q[i];
    end

endmodule
