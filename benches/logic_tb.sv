// Self-checking testbench of dal_ctrl around the real-number model.
`timescale 1ns / 1ps

module logic_tb;

    localparam int BLANK_CYCLES = 16;
    localparam int RELEASE_EDGES = 2;          // reset synchroniser, divided edges
    localparam real PERIOD_NS = 1.0e9 / 32768.0;

    // MODEL AND CONTROLLER
    logic        enable;
    logic        bias_drop;                    // pulls bias_ok low with EN high
    logic        trip_force;                   // adds a trip pulse to the model's
    logic        clk, bias_ok, model_trip, trip, ready, rst_n;
    logic [63:0] load_n;

    komlet_model oscillator (
        .enable  (enable),
        .load_n  (load_n),
        .clk     (clk),
        .bias_ok (bias_ok),
        .trip    (model_trip)
    );

    assign rst_n = enable && bias_ok && !bias_drop;
    assign trip  = model_trip || trip_force;

    dal_ctrl controller (
        .clk    (clk),
        .rst_n  (rst_n),
        .trip   (trip),
        .load_n (load_n),
        .ready  (ready)
    );

    // SUPPLY RAMP
    // A second controller with EN tied high from time zero. Its flops and its
    // reset input are unknown until the supply is up (20 us), and bias_ok then
    // stays low until the reference is up.
    logic        ramp_clk, ramp_bias_ok, ramp_trip, ramp_ready, ramp_rst_n;
    logic [63:0] ramp_load_n;
    logic        supply_up = 1'b0;

    initial #(20_000) supply_up = 1'b1;
    assign ramp_rst_n = supply_up ? ramp_bias_ok : 1'bx;

    komlet_model ramp_oscillator (
        .enable  (1'b1),
        .load_n  (ramp_load_n),
        .clk     (ramp_clk),
        .bias_ok (ramp_bias_ok),
        .trip    (ramp_trip)
    );

    dal_ctrl ramp_controller (
        .clk    (ramp_clk),
        .rst_n  (ramp_rst_n),
        .trip   (ramp_trip),
        .load_n (ramp_load_n),
        .ready  (ramp_ready)
    );

    // CHECKS
    int failures = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %.3f ms: %s", $realtime * 1.0e-6, what);
        end
    endtask

    function automatic int closed_count(logic [63:0] lines);
        return $countones(~lines);
    endfunction

    // True when the closed branches are exactly 0 to count - 1.
    function automatic bit thermometer(logic [63:0] lines);
        int count;
        count = closed_count(lines);
        if ($isunknown(lines)) return 1'b0;
        return lines == ~((count == 64) ? 64'hFFFF_FFFF_FFFF_FFFF : ((64'd1 << count) - 64'd1));
    endfunction

    // Divided edges, counted on the controller's own clock divider.
    int divided;
    always @(posedge controller.clk_half) divided++;

    task automatic wait_divided(input int edges);
        repeat (edges) @(posedge controller.clk_half);
    endtask

    // Follows one ramp from its first closed branch: one more branch on each
    // divided edge, in thermometer order, and READY exactly with branch 63.
    task automatic follow_ramp(input int start_count, input string name);
        int count;
        for (int previous = start_count; previous < 64; previous++) begin
            @(posedge controller.clk_half);
            #1;
            count = closed_count(load_n);
            check(count == previous + 1, $sformatf("%s: %0d branches closed after %0d", name, count, previous));
            check(thermometer(load_n), $sformatf("%s: branch lines %h are not a thermometer code", name, load_n));
            check(ready == (count == 64), $sformatf("%s: READY %b with %0d branches closed", name, ready, count));
        end
    endtask

    int count;
    realtime trip_time;

    initial begin
        enable = 1'b0;
        bias_drop = 1'b0;
        trip_force = 1'b0;

        // RESET FROM EN
        #(100_000);
        check(load_n === '1 && ready === 1'b0, "EN low: branches not all open or READY set");
        enable = 1'b1;
        #(50_000);
        check(!bias_ok && load_n === '1 && ready === 1'b0, "EN high, bias_ok low: not held in reset");

        // BLANKING
        // A trip pulse of three divided cycles inside the blanking must be ignored.
        @(posedge rst_n);
        divided = 0;
        wait_divided(RELEASE_EDGES + 4);
        trip_force = 1'b1;
        wait_divided(3);
        trip_force = 1'b0;
        wait_divided(BLANK_CYCLES + 40);
        check(load_n === '1 && ready === 1'b0, "a trip pulse inside the blanking closed a branch");

        // RESET FROM BIAS_OK
        // With trip held high through the release, branch 0 closes on the first
        // divided edge after the synchroniser and the 16 blanked cycles.
        trip_force = 1'b1;
        bias_drop = 1'b1;
        #(20_000);
        check(load_n === '1 && ready === 1'b0, "bias_ok low with EN high: not in reset");
        @(posedge clk);
        bias_drop = 1'b0;
        divided = 0;
        wait (closed_count(load_n) > 0);
        check(divided == RELEASE_EDGES + BLANK_CYCLES + 1,
              $sformatf("branch 0 closed on divided edge %0d after release, expected %0d",
                        divided, RELEASE_EDGES + BLANK_CYCLES + 1));
        check(thermometer(load_n) && closed_count(load_n) == 1, $sformatf("first step gave %h", load_n));

        // EN DROPPED IN MID-RAMP
        wait_divided(30);
        #1;
        count = closed_count(load_n);
        check(count == 31, $sformatf("%0d branches closed 30 divided cycles into the ramp", count));
        enable = 1'b0;
        #1;
        check(load_n === '1 && ready === 1'b0, "EN dropped: branches not opened at once");
        trip_force = 1'b0;
        #(200_000);
        check(load_n === '1 && ready === 1'b0, "EN low: a branch closed");

        // COLD START ON A GROWING ENVELOPE
        // The crystal rings down while EN is low; a long power-down leaves it
        // far below the threshold, so the next start grows from the enable kick.
        #(2_000_000_000);
        check(!model_trip, "model trip set after a long power-down");
        enable = 1'b1;
        @(posedge model_trip);
        trip_time = $realtime;
        check(load_n === '1, "a branch closed before the trip");
        wait (closed_count(load_n) > 0);
        check($realtime - trip_time < 3.5 * 2 * PERIOD_NS,
              $sformatf("branch 0 closed %.1f us after the trip", ($realtime - trip_time) * 1.0e-3));
        #1;
        follow_ramp(1, "growing envelope");
        check(ready === 1'b1 && load_n === '0, "ramp did not end with READY and every branch closed");

        // STOP AT 63
        wait_divided(50);
        check(ready === 1'b1 && load_n === '0, "READY or the branches changed after the stop");

        // EN RAISED AGAIN AFTER A SHORT DROP
        // A warm restart: the crystal still rings, so the trip comes at the end of the blanking.
        enable = 1'b0;
        #(1_000_000);
        check(load_n === '1 && ready === 1'b0, "EN low after READY: not in reset");
        enable = 1'b1;
        wait (closed_count(load_n) > 0);
        #1;
        follow_ramp(1, "warm restart");
        check(ready === 1'b1, "warm restart did not reach READY");

        // SUPPLY RAMP WITH EN HIGH
        check(!$isunknown(ramp_load_n) && !$isunknown(ramp_ready), "supply ramp: unknown outputs");
        check(ramp_ready === 1'b1 && ramp_load_n === '0, "supply ramp: no complete ramp with EN tied high");

        $display("failures = %0d", failures);
        $finish;
    end

    // From the supply's rise until bias_ok the supply-ramp controller must sit in reset.
    initial begin
        @(posedge supply_up);
        #1;
        check(ramp_load_n === '1 && ramp_ready === 1'b0, "supply ramp: not in reset once the supply is up");
        @(posedge ramp_bias_ok);
        check(ramp_load_n === '1 && ramp_ready === 1'b0, "supply ramp: not in reset before bias_ok");
    end

    // Never a branch reopened while EN stays high, and READY only with all 64.
    logic [63:0] last_load_n = '1;
    always @(load_n) begin
        if (rst_n === 1'b1 && last_load_n !== '1)
            check((load_n & ~last_load_n) == 64'd0, $sformatf("a branch reopened: %h after %h", load_n, last_load_n));
        last_load_n = load_n;
    end

    always @(posedge ready)
        check(load_n === '0, "READY rose before every branch was closed");

endmodule
