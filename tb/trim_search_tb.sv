// ----------------------------------------------------------------------------
// trim_search_tb.sv    Self-checking bench of the trim search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_search_tb;

    localparam real    CLOCK_NS = 500.0;
    localparam integer TARGET   = 10240;
    localparam integer WINDOW   = 2 + 128;          // discard and window periods
    localparam integer WINDOWS  = 3 + 8 + 2;        // RANGE, CODE, final pair
    localparam real    WAKE_NS  = 200 * CLOCK_NS;

    logic        CLK_REF = 1'b0, RST_N = 1'b0, START = 1'b0, LOAD = 1'b0, POWER = 1'b0;
    logic [2:0]  RANGE_IN = 3'd0;
    logic [7:0]  CODE_IN  = 8'd0;
    wire         OSC, DONE, ERROR;
    wire  [2:0]  RANGE;
    wire  [7:0]  CODE;
    wire  [15:0] COUNT;

    trim_search dut (
        .CLK_REF(CLK_REF), .RST_N(RST_N), .START(START), .LOAD(LOAD),
        .RANGE_IN(RANGE_IN), .CODE_IN(CODE_IN), .OSC(OSC),
        .RANGE(RANGE), .CODE(CODE), .DONE(DONE), .ERROR(ERROR), .COUNT(COUNT)
    );

    osc_model osc (.POWER(POWER), .RANGE(RANGE), .CODE(CODE), .OSC(OSC));

    always #(CLOCK_NS / 2) CLK_REF = ~CLK_REF;

    // ---- Case -----------------------------------------------------------------

    string  name, table_path, scenario;
    integer mode, failures = 0;
    real    phase_ns, stop_ms;

    task automatic fail(input string reason);
        begin
            $display("FAIL %0s: %0s", name, reason);
            failures = failures + 1;
        end
    endtask

    // ---- Observers ------------------------------------------------------------

    real    change_ns = -1.0, previous_ns = -1.0;
    real    start_ns = -1.0, release_ns = -1.0, done_ns = -1.0;
    integer rises = 0;

    always @(RANGE or CODE)
        if ($realtime > change_ns) begin
            previous_ns = change_ns;
            change_ns   = $realtime;
        end

    // Periods of the search, counted once the power-up wait is over
    always @(posedge OSC)
        if (start_ns >= 0.0 && $realtime >= release_ns + WAKE_NS && done_ns < 0.0)
            rises = rises + 1;

    // ---- Stimulus -------------------------------------------------------------

    task automatic pulse_start;
        begin
            @(negedge CLK_REF) START = 1'b1;
            @(negedge CLK_REF) START = 1'b0;
        end
    endtask

    task automatic pulse_load;
        begin
            @(negedge CLK_REF) LOAD = 1'b1;
            @(negedge CLK_REF) LOAD = 1'b0;
        end
    endtask

    task automatic expect_reset(input string when);
        begin
            if (RANGE !== 3'd3 || CODE !== 8'd128 || DONE !== 1'b0 || ERROR !== 1'b0 || COUNT !== 16'd0)
                fail($sformatf("%0s: RANGE %b CODE %b DONE %b ERROR %b COUNT %b, not the reset values",
                               when, RANGE, CODE, DONE, ERROR, COUNT));
        end
    endtask

    task automatic await_done(input real limit_ns);
        begin
            fork : waiting
                begin wait (DONE === 1'b1); disable waiting; end
                begin #(limit_ns); disable waiting; end
            join
            if (DONE === 1'b1) done_ns = $realtime;
            else               fail($sformatf("no DONE within %0.1f ms", limit_ns * 1e-6));
        end
    endtask

    task automatic report;
        real last_ns;
        begin
            last_ns = change_ns < done_ns ? change_ns : previous_ns;
            $display("result case=%0s range=%b code=%b done=%b error=%b count=%b release_ns=%0d start_ns=%0d last_change_ns=%0d done_ns=%0d",
                     name, RANGE, CODE, DONE, ERROR, COUNT, $rtoi(release_ns), $rtoi(start_ns),
                     $rtoi(last_ns), $rtoi(done_ns));
            $display("end case=%0s failures=%0d", name, failures);
            $finish;
        end
    endtask

    initial begin
        if (!$value$plusargs("case=%s", name))         $fatal(1, "no +case");
        if (!$value$plusargs("table=%s", table_path))  $fatal(1, "no +table");
        if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario");
        if (!$value$plusargs("osc=%d", mode))          $fatal(1, "no +osc");
        if (!$value$plusargs("phase=%f", phase_ns))    $fatal(1, "no +phase");
        if (!$value$plusargs("stop=%f", stop_ms))      stop_ms = 0.0;
        osc.load(table_path);
        osc.mode     = mode;
        osc.phase_ns = phase_ns;

        // Power-up, with reset released after OSC is valid or before it
        POWER = 1'b1;
        #(scenario == "early" ? 5000.0 : 120000.0);
        @(negedge CLK_REF);
        expect_reset("in reset");
        RST_N      = 1'b1;
        release_ns = $realtime;
        #1000.0;
        pulse_start;
        start_ns    = $realtime;
        osc.stop_ns = start_ns + stop_ms * 1.0e6;

        if (scenario == "busy") begin
            // START in the first, fourth and ninth windows
            fork
                begin #3.0e6;  pulse_start; end
                begin #20.0e6; pulse_start; end
                begin #45.0e6; pulse_start; end
            join_none
            await_done(WINDOWS * 2.0 * TARGET * CLOCK_NS + WAKE_NS);
            if (rises > WINDOWS * (WINDOW + 1))
                fail($sformatf("%0d OSC periods in the search, so START restarted it", rises));

        end else if (scenario == "power") begin
            #20.0e6;
            if (DONE !== 1'b0) fail("search over before the power cycle");
            POWER = 1'b0;
            RST_N = 1'b0;
            #1000.0  expect_reset("at power-down");
            #50000.0 expect_reset("after power-down");

            POWER = 1'b1;
            #20000.0;
            @(negedge CLK_REF);
            RST_N      = 1'b1;
            release_ns = $realtime;
            #2000.0;
            expect_reset("after power-up");

            RANGE_IN = 3'd5;
            CODE_IN  = 8'd77;
            pulse_load;
            start_ns = $realtime;
            if (DONE !== 1'b1) fail("no DONE a cycle after LOAD");
            done_ns = $realtime;

            // Nothing may move once the stored code is in.
            fork : watching
                begin @(RANGE or CODE or DONE or ERROR or COUNT) fail("outputs moved after LOAD"); end
                begin #1.0e6; disable watching; end
            join

        end else begin
            await_done(WINDOWS * 2.0 * TARGET * CLOCK_NS + WAKE_NS);
        end
        report;
    end

endmodule
