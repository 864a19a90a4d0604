// ============================================================================
// lavis_sequencer.sv  Wake-up sequencer with a gated clock
// ============================================================================

module lavis_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic trig,
    input  logic sw_ok,
    output logic en,
    output logic ready
);

    logic       clear_n;
    logic       released;
    logic       clock_enable;
    logic       gated_clk;
    logic [1:0] release_sync;
    logic [1:0] switch_sync;
    logic       wake;
    logic       active;
    logic [1:0] wake_cycles;

    // ------------------------------------------------------------------------
    // Asynchronous clear
    // ------------------------------------------------------------------------

    assign clear_n = rst_n & ~pd & ~trig;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------

    // One static gate stops the clock in OFF and in READY. A latch gate would
    // still take about 200 nA at 16 MHz with its enable low.
    //
    // The enable rises with clk possibly high, which gives an early edge.
    // Only the release synchroniser (resolving) and flops held in reset see it.
    // The enable falls just after the edge that sets active, which cuts that
    // high phase to the flop's clock-to-output plus two gates, still about
    // twice the minimum pulse width. Only active changes on that edge.
    assign clock_enable = clear_n & ~active;

    sg13g2_and2_1 clock_gate (
        .A (clk),
        .B (clock_enable),
        .X (gated_clk)
    );

    // ------------------------------------------------------------------------
    // Release synchroniser
    // ------------------------------------------------------------------------

    always_ff @(posedge gated_clk or negedge clear_n)
        if (!clear_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign released = release_sync[1];

    // ------------------------------------------------------------------------
    // Switch status synchroniser
    // ------------------------------------------------------------------------

    always_ff @(posedge gated_clk or negedge released)
        if (!released)
            switch_sync <= 2'b00;
        else
            switch_sync <= {switch_sync[0], sw_ok};

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    // OFF is wake and active low, WAKE is wake alone, READY is both. READY
    // follows at least four cycles of WAKE.
    always_ff @(posedge gated_clk or negedge released)
        if (!released) begin
            wake        <= 1'b0;
            active      <= 1'b0;
            wake_cycles <= 2'd0;
        end else begin
            wake <= 1'b1;
            if (wake && wake_cycles != 2'd3)
                wake_cycles <= wake_cycles + 2'd1;
            if (wake && wake_cycles == 2'd3 && switch_sync[1])
                active <= 1'b1;
        end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign en    = wake;
    assign ready = active & ~pd & ~trig;

endmodule
