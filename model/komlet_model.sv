// Real-number model of the KOMLET oscillator: the crystal's motional-current envelope on its switched load.
`timescale 1ns / 1ps

module komlet_model (
    input  logic        enable,
    input  logic [63:0] load_n,
    output logic        clk,
    output logic        bias_ok,
    output logic        trip
);

    // CRYSTAL
    localparam real FREQUENCY    = 32768.0;
    localparam real ESR          = 60.0e3;
    localparam real MOTIONAL_CAP = 2.5e-15;
    localparam real PI           = 3.14159265358979;
    localparam real MOTIONAL_L   = 1.0 / ((2.0 * PI * FREQUENCY) ** 2 * MOTIONAL_CAP);
    localparam real PERIOD_NS    = 1.0e9 / FREQUENCY;
    localparam real BIAS_DELAY_NS = 150.0e3;   // reference current up after enable

    // TABLE
    localparam int LOADS  = 5;                 // 0, 16, 32, 48 and 64 branches closed
    localparam int POINTS = 48;                // per load, at most

    int  load_points [LOADS];
    real currents    [LOADS * POINTS];         // motional current amplitude, A
    real magnitudes  [LOADS * POINTS];         // |R_N|, ohm
    real margins     [LOADS * POINTS];         // detector vth - vpk, V
    real initial_open;                         // motional current after enable, all open
    real initial_closed;                       // the same, all closed
    real start_delay;                          // s from enable to the measured initial current

    task automatic read_table();
        string path, word;
        int    handle, count, load, index;
        real   current, magnitude, margin, swing, value;
        logic  [2:0] seen;

        if (!$value$plusargs("table=%s", path))
            $fatal(1, "komlet_model: no +table=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "komlet_model: cannot open %s", path);
        foreach (load_points[i]) load_points[i] = 0;
        seen = 3'b000;
        while (!$feof(handle)) begin
            if ($fscanf(handle, "%s", word) != 1) break;
            if (word == "row") begin
                count = $fscanf(handle, "%d %e %e %e %e", load, current, magnitude, margin, swing);
                if (count != 5 || load % 16 != 0 || load < 0 || load > 64)
                    $fatal(1, "komlet_model: bad row in %s", path);
                index = load / 16;
                if (load_points[index] == POINTS)
                    $fatal(1, "komlet_model: more than %0d points for load %0d", POINTS, load);
                if (load_points[index] > 0 && current <= currents[index * POINTS + load_points[index] - 1])
                    $fatal(1, "komlet_model: currents of load %0d do not rise", load);
                currents[index * POINTS + load_points[index]]   = current;
                magnitudes[index * POINTS + load_points[index]] = magnitude;
                margins[index * POINTS + load_points[index]]    = margin;
                load_points[index]++;
            end else begin
                if ($fscanf(handle, "%e", value) != 1)
                    $fatal(1, "komlet_model: no value for %s", word);
                if (word == "initial_current_open") begin
                    initial_open = value;
                    seen[0] = 1'b1;
                end else if (word == "initial_current_closed") begin
                    initial_closed = value;
                    seen[1] = 1'b1;
                end else if (word == "start_delay") begin
                    start_delay = value;
                    seen[2] = 1'b1;
                end else
                    $fatal(1, "komlet_model: unknown entry %s", word);
            end
        end
        $fclose(handle);
        if (seen != 3'b111)
            $fatal(1, "komlet_model: %s lacks an initial current or the start delay", path);
        foreach (load_points[i])
            if (load_points[i] < 2)
                $fatal(1, "komlet_model: load %0d has %0d points", 16 * i, load_points[i]);
    endtask

    // INTERPOLATION
    // Linear in ln(current) along a load, held at the ends; linear in the
    // closed count between the two nearest loads.
    function automatic real along(int index, real current, bit margin);
        int  base, last;
        real share;

        base = index * POINTS;
        last = base + load_points[index] - 1;
        if (current <= currents[base])
            return margin ? margins[base] : magnitudes[base];
        if (current >= currents[last])
            return margin ? margins[last] : magnitudes[last];
        for (int point = base + 1; point <= last; point++)
            if (current < currents[point]) begin
                share = $ln(current / currents[point - 1]) / $ln(currents[point] / currents[point - 1]);
                if (margin)
                    return margins[point - 1] + share * (margins[point] - margins[point - 1]);
                return magnitudes[point - 1] + share * (magnitudes[point] - magnitudes[point - 1]);
            end
        return margin ? margins[last] : magnitudes[last];
    endfunction

    function automatic real lookup(int closed, real current, bit margin);
        int  lower;
        real share;

        lower = closed / 16;
        if (lower > LOADS - 2) lower = LOADS - 2;
        share = (closed - 16 * lower) / 16.0;
        return (1.0 - share) * along(lower, current, margin) + share * along(lower + 1, current, margin);
    endfunction

    // ENVELOPE
    // dA/dt = A (|R_N(C_L, A)| - ESR) / (2 Lm), advanced once a cycle. While
    // disabled the pins are held at VSS, so the crystal rings down on its ESR.
    real     current;                          // motional current amplitude, A
    real     rate;                             // 1/s
    real     kick;
    realtime enabled_at;
    logic    was_enabled;
    int      closed;

    assign closed = $countones(~load_n);

    initial begin
        read_table();
        current     = 0.0;
        enabled_at  = 0.0;
        was_enabled = 1'b0;
        clk         = 1'b0;
        bias_ok     = 1'b0;
        trip        = 1'b0;
    end

    always @(negedge enable) begin
        bias_ok = 1'b0;
        trip    = 1'b0;
    end

    // CLOCK
    // CLK rises once a cycle while enabled and falls half a cycle later, where
    // the comparator decides, so trip changes only on falling edges. The enable
    // step leaves its measured motional current, interpolated in the load.
    always begin
        #(PERIOD_NS / 2.0);
        if (enable === 1'b1 && !was_enabled) begin
            enabled_at = $realtime;
            kick = initial_open + (initial_closed - initial_open) * closed / 64.0;
            if (current < kick) current = kick;
        end
        was_enabled = (enable === 1'b1);
        clk = was_enabled;
        bias_ok = was_enabled && ($realtime - enabled_at >= BIAS_DELAY_NS);
        if (!was_enabled)
            rate = -ESR / (2.0 * MOTIONAL_L);
        else if ($realtime - enabled_at < start_delay * 1.0e9)
            rate = 0.0;
        else
            rate = (lookup(closed, current, 0) - ESR) / (2.0 * MOTIONAL_L);
        current = current * $exp(rate * PERIOD_NS * 1.0e-9);

        #(PERIOD_NS / 2.0);
        clk = 1'b0;
        trip = was_enabled && enable === 1'b1 && lookup(closed, current, 1) > 0.0;
    end

endmodule
