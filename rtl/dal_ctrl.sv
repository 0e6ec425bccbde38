// Steps the crystal load banks from the light start load to the rated load once the amplitude trips.
`timescale 1ns / 1ps

module dal_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trip,
    output logic [63:0] load_n,
    output logic        ready
);

    localparam int BLANK_CYCLES = 16;
    localparam logic [5:0] LAST_STEP = 6'd63;

    // CLOCK DIVIDER
    logic clk_half;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) clk_half <= 1'b0;
        else        clk_half <= ~clk_half;

    // RESET SYNCHRONISER
    // Asserted at once by rst_n, released on the second divided edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk_half or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // TRIP SYNCHRONISER AND BLANKING
    logic       trip_meta, trip_synced;
    logic [4:0] blank_count;
    logic       blank_done;

    assign blank_done = (blank_count == 5'(BLANK_CYCLES));

    always_ff @(posedge clk_half or negedge reset_n)
        if (!reset_n) begin
            trip_meta   <= 1'b0;
            trip_synced <= 1'b0;
            blank_count <= 5'd0;
        end else begin
            trip_meta   <= trip;
            trip_synced <= trip_meta;
            if (!blank_done) blank_count <= blank_count + 5'd1;
        end

    // STEP COUNTER
    logic       running, running_next;
    logic [5:0] step, step_next;

    always_comb begin
        running_next = running;
        step_next    = step;
        if (running) begin
            if (step != LAST_STEP) step_next = step + 6'd1;
        end else if (blank_done && trip_synced) begin
            running_next = 1'b1;
        end
    end

    // THERMOMETER DECODE
    // Outputs are decoded from the next state and registered, so a branch line
    // never glitches while the counter carries.
    logic [63:0] closed_next;

    always_comb
        for (int branch = 0; branch < 64; branch++)
            closed_next[branch] = running_next && (6'(branch) <= step_next);

    always_ff @(posedge clk_half or negedge reset_n)
        if (!reset_n) begin
            running <= 1'b0;
            step    <= 6'd0;
            load_n  <= '1;
            ready   <= 1'b0;
        end else begin
            running <= running_next;
            step    <= step_next;
            load_n  <= ~closed_next;
            ready   <= running_next && (step_next == LAST_STEP);
        end

endmodule
