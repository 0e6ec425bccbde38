// Reset test of dal_ctrl: no output may be unknown once reset has been asserted.
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real HALF_PERIOD_NS = 0.5e9 / 32768.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        trip;
    logic        ready;
    logic [63:0] load_n;
    logic [64:0] unknown = '0;                 // output bits seen unknown after reset

    dal_ctrl controller (
        .clk    (clk),
        .rst_n  (rst_n),
        .trip   (trip),
        .load_n (load_n),
        .ready  (ready)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    bit checking = 1'b0;
    always @(clk or rst_n)
        if (checking) begin
            #1;
            for (int bit_index = 0; bit_index < 64; bit_index++)
                if ($isunknown(load_n[bit_index])) unknown[bit_index] = 1'b1;
            if ($isunknown(ready)) unknown[64] = 1'b1;
        end

    initial begin
        // Inputs and flops start unknown, as at power-up; the clock runs from the start.
        rst_n = 1'bx;
        trip  = 1'bx;
        #(7 * HALF_PERIOD_NS);
        rst_n = 1'b0;
        checking = 1'b1;
        #(4 * HALF_PERIOD_NS);
        trip = 1'b0;
        #(6 * HALF_PERIOD_NS);
        rst_n = 1'b1;
        #(100 * HALF_PERIOD_NS);
        trip = 1'b1;
        #(400 * HALF_PERIOD_NS);

        // A second reset in mid-ramp, released with trip still high.
        rst_n = 1'b0;
        #(3 * HALF_PERIOD_NS);
        rst_n = 1'b1;
        #(400 * HALF_PERIOD_NS);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
