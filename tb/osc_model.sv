// ----------------------------------------------------------------------------
// osc_model.sv    OSC of one part from a frequency table
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module osc_model (
    input  logic       POWER,
    input  logic [2:0] RANGE,
    input  logic [7:0] CODE,
    output logic       OSC
);

    localparam NORMAL = 0, STUCK_LOW = 1, STUCK_HIGH = 2, STOPS = 3, PULSES = 4, ABSENT = 5;

    localparam real SETTLE_NS  = 56000.0;   // trim mirror's gate line
    localparam real STARTUP_NS = 100000.0;  // OSC invalid after power-up
    localparam real PULSE_NS   = 100.0;

    localparam NOISE_MAX = 16384;

    real    period_ns [0:2047];
    real    noise [0:NOISE_MAX-1];
    real    noise_step_ns = 0.0;
    integer noise_count   = 0;
    integer mode     = NORMAL;
    real    phase_ns = 0.0;
    real    stop_ns  = 1.0e18;

    // ---- Table --------------------------------------------------------------

    task automatic load(input string path);
        integer file, found, range_, code, lines;
        real    hertz;
        begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "osc_model: cannot open %0s", path);
            for (lines = 0; lines < 2048; lines = lines + 1) begin
                found = $fscanf(file, "%d %d %f\n", range_, code, hertz);
                if (found != 3 || range_ != lines / 256 || code != lines % 256 || !(hertz > 0.0))
                    $fatal(1, "osc_model: %0s line %0d unreadable or out of order", path, lines + 1);
                period_ns[lines] = 1.0e9 / hertz;
            end
            $fclose(file);
        end
    endtask

    // ---- Frequency noise ------------------------------------------------------
    // One step in ns, then one fractional frequency deviation a line.

    task automatic load_noise(input string path);
        integer file, found;
        real    value;
        begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "osc_model: cannot open %0s", path);
            found = $fscanf(file, "%f\n", noise_step_ns);
            if (found != 1 || !(noise_step_ns > 0.0)) $fatal(1, "osc_model: %0s has no step", path);
            while ($fscanf(file, "%f\n", value) == 1) begin
                if (noise_count == NOISE_MAX) $fatal(1, "osc_model: %0s is too long", path);
                noise[noise_count] = value;
                noise_count = noise_count + 1;
            end
            $fclose(file);
            if (noise_count < 2) $fatal(1, "osc_model: %0s holds no series", path);
        end
    endtask

    // Linear between samples; running past the series is an error, never silence.
    function automatic real noise_at(input real now);
        integer k;
        real    share;
        begin
            if (noise_count == 0) noise_at = 0.0;
            else begin
                k = $rtoi(now / noise_step_ns);
                if (k >= noise_count - 1) $fatal(1, "osc_model: the noise series ends at %0t", $realtime);
                share    = now / noise_step_ns - k;
                noise_at = noise[k] + (noise[k + 1] - noise[k]) * share;
            end
        end
    endfunction

    // ---- Settling after a code change -------------------------------------

    real target_ns = 0.0, from_ns = 0.0, changed_ns = -1.0e12;

    function automatic real period_at(input real now);
        real share;
        begin
            share     = (now - changed_ns) / SETTLE_NS;
            period_at = share >= 1.0 ? target_ns : from_ns + (target_ns - from_ns) * share;
        end
    endfunction

    // The period moves from the one in effect at the change.
    always @(RANGE or CODE) begin
        from_ns    = period_at($realtime);
        target_ns  = period_ns[{RANGE, CODE}];
        changed_ns = $realtime;
    end

    // ---- Square wave ----------------------------------------------------------

    logic square = 1'b0, pulse = 1'b0;
    integer chatter;
    real    powered_ns;

    always begin : run
        square = 1'b0;
        wait (POWER === 1'b1);
        powered_ns = $realtime;
        #(phase_ns);
        // Fast, uneven edges while the core starts.
        for (chatter = 0; $realtime < powered_ns + STARTUP_NS; chatter = chatter + 1) begin
            square = ~square;
            #(900.0 + 377.0 * (chatter % 7));
        end
        from_ns    = target_ns;
        changed_ns = -1.0e12;
        while (mode != STOPS || $realtime < stop_ns) begin
            if (!(period_at($realtime) > 0.0))
                $fatal(1, "osc_model: no period for RANGE %b CODE %b", RANGE, CODE);
            square = ~square;
            #(0.5 * period_at($realtime) / (1.0 + noise_at($realtime)));
        end
        wait (POWER !== 1'b1);
    end

    always @(negedge POWER) disable run;

    always @(posedge square) begin
        pulse = 1'b1;
        #(PULSE_NS) pulse = 1'b0;
    end

    always @*
        case (mode)
            STUCK_LOW:  OSC = 1'b0;
            STUCK_HIGH: OSC = 1'b1;
            PULSES:     OSC = pulse;
            ABSENT:     OSC = 1'bz;
            default:    OSC = square;
        endcase

endmodule
