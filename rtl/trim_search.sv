// ----------------------------------------------------------------------------
// trim_search.sv    Successive-approximation trim of the sensor's OSC
// ----------------------------------------------------------------------------

module trim_search #(
    parameter TARGET      = 10240,  // CLK_REF cycles a window at 25 kHz
    parameter PERIODS     = 128,    // OSC periods a window
    parameter DISCARD     = 2,      // OSC periods after a code change
    parameter WAKE        = 200,    // CLK_REF cycles of invalid OSC after reset
    parameter RANGE_RESET = 3,
    parameter CODE_RESET  = 128,
    parameter CODE_TRIAL  = 16      // CODE during the RANGE trials
) (
    input  logic        CLK_REF,
    input  logic        RST_N,
    input  logic        START,
    input  logic        LOAD,
    input  logic [2:0]  RANGE_IN,
    input  logic [7:0]  CODE_IN,
    input  logic        OSC,
    output logic [2:0]  RANGE,
    output logic [7:0]  CODE,
    output logic        DONE,
    output logic        ERROR,
    output logic [15:0] COUNT
);

    localparam LIMIT      = 2 * TARGET;
    localparam TIMER_BITS = $clog2(LIMIT + 1);
    localparam EDGE_BITS  = $clog2(DISCARD + PERIODS + 1);
    localparam WAKE_BITS  = $clog2(WAKE + 1);
    localparam [15:0] FULL = 16'hffff;

    // ---- OSC synchroniser ---------------------------------------------------

    logic osc_meta, osc_sync, osc_last;

    always_ff @(posedge CLK_REF or negedge RST_N)
        if (!RST_N) {osc_meta, osc_sync, osc_last} <= 3'b000;
        else        {osc_meta, osc_sync, osc_last} <= {OSC, osc_meta, osc_sync};

    wire rise = osc_sync & ~osc_last;

    // ---- Power-up wait ------------------------------------------------------

    logic [WAKE_BITS-1:0] wake;
    logic                 awake;

    always_ff @(posedge CLK_REF or negedge RST_N)
        if (!RST_N) begin
            wake  <= '0;
            awake <= 1'b0;
        end else if (!awake) begin
            wake  <= wake + 1'b1;
            awake <= wake == WAKE - 1;
        end

    // ---- Window -------------------------------------------------------------

    logic                  busy;
    logic                  upper;   // measuring the code above the result
    logic [10:0]           mask;    // bit on trial, RANGE then CODE
    logic [EDGE_BITS-1:0]  edges;
    logic [TIMER_BITS-1:0] timer;
    logic [15:0]           count;
    logic [15:0]           kept;    // count of the result code

    wire running = busy & awake;
    wire opening = running & rise & (edges == DISCARD);
    wire closing = running & rise & (edges == DISCARD + PERIODS);
    wire expired = running & (timer == LIMIT - 1);   // from the code change
    wire slow    = count > TARGET;
    wire fast    = count < TARGET;

    // Ends of the span, and a count still beyond the one at hand
    wire at_top    = (RANGE == 3'd7) & (CODE == 8'hff);
    wire at_bottom = (RANGE == 3'd0) & (CODE == 8'h00);
    wire beyond    = at_top & slow | at_bottom & fast;

    wire [15:0] miss_now  = slow ? count - TARGET : TARGET - count;
    wire [15:0] miss_kept = kept > TARGET ? kept - TARGET : TARGET - kept;

    wire [10:0] next_mask  = mask >> 1;
    wire [2:0]  range_kept = slow ? RANGE : RANGE & ~mask[10:8];
    wire [7:0]  code_kept  = slow ? CODE  : CODE  & ~mask[7:0];

    // ---- Search -------------------------------------------------------------

    always_ff @(posedge CLK_REF or negedge RST_N)
        if (!RST_N) begin
            RANGE <= RANGE_RESET;
            CODE  <= CODE_RESET;
            DONE  <= 1'b0;
            ERROR <= 1'b0;
            COUNT <= '0;
            busy  <= 1'b0;
            upper <= 1'b0;
            mask  <= '0;
            edges <= '0;
            timer <= '0;
            count <= '0;
            kept  <= '0;
        end else if (!busy) begin
            if (LOAD) begin
                RANGE <= RANGE_IN;
                CODE  <= CODE_IN;
                DONE  <= 1'b1;
                ERROR <= 1'b0;
            end else if (START) begin
                RANGE <= 3'b100;
                CODE  <= CODE_TRIAL;
                DONE  <= 1'b0;
                ERROR <= 1'b0;
                busy  <= 1'b1;
                upper <= 1'b0;
                mask  <= 11'b100_0000_0000;
                edges <= '0;
                timer <= '0;
            end
        end else if (expired) begin
            // Leave the mid code so that the oscillator runs at mid span.
            RANGE <= RANGE_RESET;
            CODE  <= CODE_RESET;
            DONE  <= 1'b1;
            ERROR <= 1'b1;
            COUNT <= FULL;
            busy  <= 1'b0;
        end else if (closing) begin
            COUNT <= count;
            edges <= '0;
            timer <= '0;
            if (mask[10:8] != 0) begin
                RANGE <= range_kept | next_mask[10:8];
                CODE  <= mask[8] ? 8'h80 : CODE_TRIAL;
                mask  <= next_mask;
            end else if (mask != 0) begin
                CODE  <= code_kept | next_mask[7:0];
                mask  <= next_mask;
            end else if (!upper) begin
                kept <= count;
                // End here at CODE 255, or at the bottom code while OSC is
                // fast, since the code above is then no nearer.
                if (CODE == 8'hff || beyond) begin
                    DONE  <= 1'b1;
                    ERROR <= beyond;
                    busy  <= 1'b0;
                end else begin
                    CODE  <= CODE + 1'b1;
                    upper <= 1'b1;
                end
            end else begin
                // End on the nearer of the pair, the lower one in a tie, and
                // leave COUNT on the kept code's own window. ERROR if the
                // kept upper code is the top end and OSC is still slow.
                if (miss_kept <= miss_now) begin
                    CODE  <= CODE - 1'b1;
                    COUNT <= kept;
                end else begin
                    ERROR <= beyond;
                end
                DONE <= 1'b1;
                busy <= 1'b0;
            end
        end else if (running) begin
            timer <= timer + 1'b1;
            if (rise)
                edges <= edges + 1'b1;
            if (opening)
                count <= 16'd1;
            else if (count != FULL)
                count <= count + 1'b1;
        end

endmodule
