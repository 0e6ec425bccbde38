// Wraps dal_ctrl in one input and one output vector for the ngspice d_cosim bridge.
`timescale 1ns / 1ps

// The branch lines leave inverted (closed = ~load_n) and the dac_bridge inverts
// them back. XSPICE digital nodes start at 0 before the first Icarus step, and
// this way that 0 means every branch open, as in reset, at the operating point.
//
// The output vector {ready, closed[63:0]} is split into ports of at most 32 bits,
// because the Icarus shim of d_cosim handles one 32-bit word a port (a wider port
// hangs ngspice). The shim puts each port's MSB first and the ports in declaration
// order, so the SPICE side still sees one vector in that order.
module dal_ctrl_cosim (
    input  logic [2:0]  bridge_in,    // {trip, rst_n, clk}
    output logic        ready,
    output logic [31:0] closed_upper, // ~load_n[63:32]
    output logic [31:0] closed_lower  // ~load_n[31:0]
);

    // INPUT HOLD
    // The adc_bridge reports x between its two thresholds, and 0->x->1 would be
    // two rising edges. Each input keeps its last known level instead, which
    // gives the thresholds a Schmitt-trigger action. The update is nonblocking so
    // that the first known level at time zero reaches the flops as an edge.
    logic [2:0] held;

    always_latch
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if (!$isunknown(bridge_in[bit_index])) held[bit_index] <= bridge_in[bit_index];

    // CONTROLLER
    logic [63:0] load_n;

    dal_ctrl controller (
        .clk    (held[0]),
        .rst_n  (held[1]),
        .trip   (held[2]),
        .load_n (load_n),
        .ready  (ready)
    );

    assign {closed_upper, closed_lower} = ~load_n;

endmodule
