// Start-up of the model with the controller's dynamic load and with a static full load.
`timescale 1ns / 1ps

module model_tb;

    logic        enable;
    real         duration;                 // s
    string       dynamic_path, static_path;
    int          dynamic_trace, static_trace;

    // DYNAMIC LOAD
    logic        dynamic_clk, dynamic_bias_ok, dynamic_trip, dynamic_ready;
    logic [63:0] dynamic_load_n;

    komlet_model dynamic (
        .enable  (enable),
        .load_n  (dynamic_load_n),
        .clk     (dynamic_clk),
        .bias_ok (dynamic_bias_ok),
        .trip    (dynamic_trip)
    );

    dal_ctrl controller (
        .clk    (dynamic_clk),
        .rst_n  (enable && dynamic_bias_ok),
        .trip   (dynamic_trip),
        .load_n (dynamic_load_n),
        .ready  (dynamic_ready)
    );

    // STATIC LOAD
    logic        static_clk, static_bias_ok, static_trip;

    komlet_model fixed (
        .enable  (enable),
        .load_n  (64'd0),
        .clk     (static_clk),
        .bias_ok (static_bias_ok),
        .trip    (static_trip)
    );

    // TRACES
    // One line a cycle: time from enable (s), motional current (A), closed branches, READY.
    always @(posedge dynamic_clk)
        $fwrite(dynamic_trace, "%.9e %.6e %0d %0d\n", $realtime * 1.0e-9, dynamic.current,
                dynamic.closed, dynamic_ready);

    always @(posedge static_clk)
        $fwrite(static_trace, "%.9e %.6e %0d 1\n", $realtime * 1.0e-9, fixed.current, fixed.closed);

    initial begin
        if (!$value$plusargs("dynamic=%s", dynamic_path) || !$value$plusargs("static=%s", static_path))
            $fatal(1, "model_tb: needs +dynamic=PATH and +static=PATH");
        if (!$value$plusargs("duration=%f", duration))
            duration = 2.0;
        dynamic_trace = $fopen(dynamic_path, "w");
        static_trace  = $fopen(static_path, "w");
        if (dynamic_trace == 0 || static_trace == 0)
            $fatal(1, "model_tb: cannot write the traces");

        // Enable at time zero, so trace times count from enable.
        enable = 1'b1;
        #(duration * 1.0e9);
        $fclose(dynamic_trace);
        $fclose(static_trace);
        $display("model_tb: done at %.3f s, %0d branches closed, READY %0d", $realtime * 1.0e-9,
                 dynamic.closed, dynamic_ready);
        $finish;
    end

endmodule
