// ----------------------------------------------------------------------------
// search_harness.sv    One trim search against a part's table
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module search_harness;

    localparam real    CLOCK_NS = 500.0;
    localparam integer TARGET   = 10240;
    localparam integer WINDOWS  = 3 + 8 + 2;

    logic        CLK_REF = 1'b0, RST_N = 1'b0, START = 1'b0, POWER = 1'b0;
    wire         OSC, DONE, ERROR;
    wire  [2:0]  RANGE;
    wire  [7:0]  CODE;
    wire  [15:0] COUNT;

    trim_search dut (
        .CLK_REF(CLK_REF), .RST_N(RST_N), .START(START), .LOAD(1'b0),
        .RANGE_IN(3'd0), .CODE_IN(8'd0), .OSC(OSC),
        .RANGE(RANGE), .CODE(CODE), .DONE(DONE), .ERROR(ERROR), .COUNT(COUNT)
    );

    osc_model osc (.POWER(POWER), .RANGE(RANGE), .CODE(CODE), .OSC(OSC));

    always #(CLOCK_NS / 2) CLK_REF = ~CLK_REF;

    string table_path, noise_path;

    initial begin
        if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table");
        osc.load(table_path);
        if ($value$plusargs("noise=%s", noise_path)) osc.load_noise(noise_path);
        osc.phase_ns = 1234.567;

        POWER = 1'b1;
        #120000.0;
        @(negedge CLK_REF) RST_N = 1'b1;
        #1000.0;
        @(negedge CLK_REF) START = 1'b1;
        @(negedge CLK_REF) START = 1'b0;

        fork : waiting
            begin wait (DONE === 1'b1); disable waiting; end
            begin #(WINDOWS * 2.0 * TARGET * CLOCK_NS + 100000.0); disable waiting; end
        join
        $display("result range=%b code=%b done=%b error=%b count=%b", RANGE, CODE, DONE, ERROR, COUNT);
        $finish;
    end

endmodule
