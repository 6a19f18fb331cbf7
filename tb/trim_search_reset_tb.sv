// ----------------------------------------------------------------------------
// trim_search_reset_tb.sv    Unknown outputs during and after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_search_reset_tb;

    localparam real CLOCK_NS = 500.0;
    localparam real OSC_NS   = 40000.0;

    logic        CLK_REF = 1'b0, RST_N = 1'b1, START = 1'b0, LOAD = 1'b0, OSC = 1'b0;
    logic [2:0]  RANGE_IN = 3'd0;
    logic [7:0]  CODE_IN  = 8'd0;
    wire         DONE, ERROR;
    wire  [2:0]  RANGE;
    wire  [7:0]  CODE;
    wire  [15:0] COUNT;

    trim_search dut (
        .CLK_REF(CLK_REF), .RST_N(RST_N), .START(START), .LOAD(LOAD),
        .RANGE_IN(RANGE_IN), .CODE_IN(CODE_IN), .OSC(OSC),
        .RANGE(RANGE), .CODE(CODE), .DONE(DONE), .ERROR(ERROR), .COUNT(COUNT)
    );

    always #(CLOCK_NS / 2)   CLK_REF = ~CLK_REF;
    always #(OSC_NS / 2 + 3.7) OSC   = ~OSC;

    // ---- Watch every output bit -----------------------------------------------

    wire [29:0] outputs = {RANGE, CODE, DONE, ERROR, COUNT};
    logic [29:0] seen = '0;
    logic        watching = 1'b0;
    integer      samples = 0, index;

    always @(outputs or CLK_REF)
        if (watching) begin
            samples = samples + 1;
            for (index = 0; index < 30; index = index + 1)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    seen[index] = 1'b1;
        end

    // ---- Sequence ---------------------------------------------------------------

    task automatic reset_cycle(input integer low_cycles);
        begin
            @(negedge CLK_REF) RST_N = 1'b0;
            #1.0 watching = 1'b1;
            repeat (low_cycles) @(negedge CLK_REF);
            RST_N = 1'b1;
            repeat (400) @(negedge CLK_REF);
        end
    endtask

    initial begin
        // From power-up, with every flop unknown
        #1234.0;
        reset_cycle(3);

        // In a search, then again with LOAD
        @(negedge CLK_REF) START = 1'b1;
        @(negedge CLK_REF) START = 1'b0;
        #3.0e6;
        reset_cycle(1);
        RANGE_IN = 3'd6;
        CODE_IN  = 8'd201;
        @(negedge CLK_REF) LOAD = 1'b1;
        @(negedge CLK_REF) LOAD = 1'b0;
        repeat (20) @(negedge CLK_REF);
        reset_cycle(2);

        for (index = 0; index < 30; index = index + 1)
            if (seen[index])
                $display("unknown output bit %0d", index);
        $display("reset samples=%0d unknowns=%0d", samples, $countones(seen));
        $finish;
    end

endmodule
