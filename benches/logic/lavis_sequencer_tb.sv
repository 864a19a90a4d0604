// ============================================================================
// lavis_sequencer_tb.sv  Self-checking testbench of the wake-up sequencer
// ============================================================================

`timescale 1ns/10ps

module lavis_sequencer_tb;

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    localparam real PERIOD       = 62.5;
    localparam int  PHASES       = 16;
    localparam real SWITCH_DELAY = 400.0;
    localparam int  WAKE_LIMIT   = 40;
    localparam int  REPORT_LIMIT = 40;
    localparam real RUN_LIMIT    = 2.0e6;

    // Stimulus stays 0.3 ns clear of the clock edges, so that no input moves
    // in the same time step as clk and the monitors see no race.
    localparam real EDGE_MARGIN  = 0.3;

    // en and ready must fall within one gate delay of a clear. The kit's
    // cell models have none, so any delay here comes from the logic itself.
    localparam real CLEAR_LIMIT  = 0.1;

    localparam int  SOURCE_PD    = 0;
    localparam int  SOURCE_TRIG  = 1;
    localparam int  SOURCE_RESET = 2;

    // ------------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------------

    logic clk       = 1'b0;
    logic clock_run = 1'b1;
    logic rst_n     = 1'bx;
    logic pd        = 1'b0;
    logic trig      = 1'b0;
    wire  sw_ok;
    wire  en;
    wire  ready;

    lavis_sequencer dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .trig  (trig),
        .sw_ok (sw_ok),
        .en    (en),
        .ready (ready)
    );

    wire gated_clk = dut.clock_gate.X;

    always begin
        #(PERIOD / 2);
        if (clock_run)
            clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Switch
    // ------------------------------------------------------------------------

    // The switch closes SWITCH_DELAY after its enable (en and not pd and not
    // trig, as in the gating) and reports sw_ok, which drops with the enable.
    // The bench can hold sw_ok low or drive it directly instead.
    localparam int SWITCH_FOLLOWS = 0;
    localparam int SWITCH_LOW     = 1;
    localparam int SWITCH_DRIVEN  = 2;

    int   switch_mode   = SWITCH_FOLLOWS;
    logic switch_driven = 1'b0;
    wire  switch_enable = en & ~pd & ~trig;

    // Inertial delay on the rise only, so a shorter enable closes nothing
    wire #(SWITCH_DELAY, 0) switch_closed = switch_enable;

    assign sw_ok = switch_mode == SWITCH_FOLLOWS ? switch_closed
                 : switch_mode == SWITCH_DRIVEN  ? switch_driven
                 : 1'b0;

    // ------------------------------------------------------------------------
    // Reporting
    // ------------------------------------------------------------------------

    string case_name = "power-up";
    int    cases     = 0;
    int    failures  = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("FAIL %10.2f ns  %s: %s", $realtime, case_name, message);
    endtask

    // ------------------------------------------------------------------------
    // Reference of the synchronisers
    // ------------------------------------------------------------------------

    // Counted from the bench's own inputs: gated clock edges since the clear
    // was released, the switch synchroniser's content, edges with en high,
    // and whether ready has risen since the last clear.
    int         release_edges  = 0;
    int         release_before = 0;
    logic [1:0] sync_model     = 2'b00;
    logic [1:0] sync_before    = 2'b00;
    int         wake_edges     = 0;
    int         edges_total    = 0;
    real        edge_time      = -1.0;
    logic       in_ready       = 1'b0;
    logic       cleared        = 1'b1;
    logic       early_edge     = 1'b0;
    real        release_time   = -1.0;
    int         wake_at_ready  = 0;
    logic       checking       = 1'b0;

    function automatic logic clear_asserted();
        return rst_n !== 1'b1 || pd !== 1'b0 || trig !== 1'b0;
    endfunction

    always @(rst_n or pd or trig)
        if (clear_asserted()) begin
            release_edges = 0;
            sync_model    = 2'b00;
            wake_edges    = 0;
            in_ready      = 1'b0;
            early_edge    = 1'b0;
            cleared       = 1'b1;
        end else if (cleared) begin
            release_time  = $realtime;
            cleared       = 1'b0;
        end

    // The monitor runs in the active region of the edge, before the flops of
    // the device update, so en and sw_ok are the values the flops sample.
    // A release with clk high gives an early edge at once, which the release
    // synchroniser may or may not take, so en may rise one edge later then.
    always @(posedge gated_clk) begin
        edges_total++;
        edge_time      = $realtime;
        if ($realtime == release_time)
            early_edge = 1'b1;
        sync_before    = sync_model;
        release_before = release_edges;
        if (checking && clear_asserted())
            fail("gated clock edge while the clear is asserted");
        if (checking && in_ready)
            fail("gated clock edge in READY");
        if (release_edges >= 2)
            sync_model = {sync_model[0], sw_ok};
        release_edges++;
        if (en === 1'b1)
            wake_edges++;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    always @(posedge ready) if (checking) begin
        if ($realtime != edge_time)
            fail("ready rose without a gated clock edge");
        else if (sync_before[1] !== 1'b1)
            fail("ready rose before sw_ok passed its synchroniser");
        if (wake_edges < 4)
            fail($sformatf("ready rose after %0d cycles in WAKE", wake_edges));
        if (clear_asserted())
            fail("ready rose during a clear");
        in_ready      = 1'b1;
        wake_at_ready = wake_edges;
    end

    always @(posedge en) if (checking) begin
        if ($realtime != edge_time)
            fail("en rose without a gated clock edge");
        else if (!(release_before == 2 || (early_edge && release_before == 3)))
            fail($sformatf("en rose %0d edges after the clear was released", release_before + 1));
    end

    task automatic check_clear(input string source);
        real start;
        start = $realtime;
        #(CLEAR_LIMIT);
        if (en !== 1'b0)
            fail($sformatf("en still %b %0.2f ns after %s", en, $realtime - start, source));
        if (ready !== 1'b0)
            fail($sformatf("ready still %b %0.2f ns after %s", ready, $realtime - start, source));
    endtask

    always @(posedge pd)    if (checking) check_clear("pd");
    always @(posedge trig)  if (checking) check_clear("trig");
    always @(negedge rst_n) if (checking) check_clear("rst_n");

    // Read 10 ps after each change, once the zero-delay logic has settled.
    // Icarus gives $isunknown of a concatenation wrongly, so the parity of
    // the three outputs stands in for it.
    always @(en or ready or gated_clk) if (checking) begin
        #(0.01);
        if ((^{en, ready, gated_clk}) === 1'bx)
            fail($sformatf("unknown output, en %b ready %b gated clock %b", en, ready, gated_clk));
    end

    always @(clk) if (checking) begin
        #(EDGE_MARGIN);
        if ((^{en, ready, gated_clk}) === 1'bx)
            fail($sformatf("unknown output, en %b ready %b gated clock %b", en, ready, gated_clk));
    end

    // A device that never reaches READY would hold the cases up for ever.
    initial begin
        #(RUN_LIMIT);
        fail("stopped at the run limit");
        $display("bench_failures = %0d", failures);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    function automatic string source_name(input int source);
        case (source)
            SOURCE_PD:   return "pd";
            SOURCE_TRIG: return "trig";
            default:     return "rst_n";
        endcase
    endfunction

    task automatic set_clear(input int source, input logic value);
        case (source)
            SOURCE_PD:   pd    = value;
            SOURCE_TRIG: trig  = value;
            default:     rst_n = ~value;
        endcase
    endtask

    task automatic pulse(input int source, input real width);
        set_clear(source, 1'b1);
        #(width);
        set_clear(source, 1'b0);
    endtask

    task automatic at_phase(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic expect_ready();
        int cycles;
        cycles = 0;
        while (ready !== 1'b1 && cycles < WAKE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        if (ready !== 1'b1)
            fail($sformatf("no READY within %0d cycles of the clear", WAKE_LIMIT));
        repeat (2) @(posedge clk);
    endtask

    task automatic wait_release(input int count);
        int cycles;
        cycles = 0;
        while (release_edges < count && cycles < WAKE_LIMIT) begin
            @(posedge gated_clk or posedge clk);
            #(EDGE_MARGIN);
            cycles++;
        end
        if (release_edges != count)
            fail($sformatf("OFF with %0d release edges never reached", count));
    endtask

    task automatic wait_wake(input int count);
        int cycles;
        cycles = 0;
        while (!(en === 1'b1 && wake_edges == count) && cycles < WAKE_LIMIT) begin
            @(posedge gated_clk or posedge clk);
            #(EDGE_MARGIN);
            cycles++;
        end
        if (!(en === 1'b1 && wake_edges == count))
            fail($sformatf("WAKE with %0d cycles never reached", count));
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        cases++;
    endtask

    // Pulse of one clear input, from READY or three cycles into WAKE,
    // started at one step of the clock period
    task automatic phase_case(input int source, input logic from_ready, input real width, input int step);
        real   offset;
        string state;
        offset = step * PERIOD / PHASES + EDGE_MARGIN;
        state  = from_ready ? "READY" : "WAKE";
        begin_case($sformatf("%s %0.1f ns at %0.2f ns after the edge, from %s",
                             source_name(source), width, offset, state));
        if (from_ready) begin
            if (ready !== 1'b1)
                fail("not in READY at the start");
        end else begin
            at_phase(10.0);
            pulse(SOURCE_PD, 20.0);
            wait_wake(2);
        end
        at_phase(offset);
        pulse(source, width);
        expect_ready();
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    real widths [4] = '{1.0, 20.0, PERIOD, 4.0 * PERIOD};
    int  edges_start;
    int  holder;

    initial begin
        #(1.0);
        rst_n = 1'b0;
        checking = 1'b1;
        #(3.0 * PERIOD);
        rst_n = 1'b1;
        expect_ready();

        // Pulses at every phase
        foreach (widths[index])
            for (int source = SOURCE_PD; source <= SOURCE_RESET; source++)
                for (int step = 0; step < PHASES; step++) begin
                    phase_case(source, 1'b1, widths[index], step);
                    phase_case(source, 1'b0, widths[index], step);
                end

        // Each clear in every state
        for (int source = SOURCE_PD; source <= SOURCE_RESET; source++) begin
            holder = source == SOURCE_PD ? SOURCE_TRIG : SOURCE_PD;
            begin_case($sformatf("%s during a clear by %s", source_name(source), source_name(holder)));
            at_phase(10.0);
            set_clear(holder, 1'b1);
            #(PERIOD);
            pulse(source, PERIOD);
            #(PERIOD);
            set_clear(holder, 1'b0);
            expect_ready();

            // pd falls with clk low, so no early edge comes with the release
            for (int edges = 0; edges < 2; edges++) begin
                begin_case($sformatf("%s in OFF after %0d release edges", source_name(source), edges));
                at_phase(40.0);
                pulse(SOURCE_PD, 20.0);
                wait_release(edges);
                #(EDGE_MARGIN);
                pulse(source, 20.0);
                expect_ready();
            end

            for (int count = 0; count <= 4; count++) begin
                begin_case($sformatf("%s in WAKE after %0d cycles", source_name(source), count));
                at_phase(10.0);
                pulse(SOURCE_PD, 20.0);
                wait_wake(count);
                #(25.0);
                pulse(source, PERIOD);
                expect_ready();
            end

            begin_case($sformatf("%s in READY", source_name(source)));
            at_phase(40.0);
            pulse(source, 2.0 * PERIOD);
            expect_ready();
        end

        // sw_ok held low
        begin_case("sw_ok held low");
        switch_mode = SWITCH_LOW;
        at_phase(10.0);
        pulse(SOURCE_PD, 20.0);
        wait_wake(1);
        edges_start = edges_total;
        repeat (50) @(posedge clk);
        #(EDGE_MARGIN);
        if (ready !== 1'b0 || en !== 1'b1)
            fail($sformatf("en %b ready %b with sw_ok held low", en, ready));
        if (edges_total - edges_start != 50)
            fail($sformatf("%0d gated clock edges in 50 cycles of WAKE", edges_total - edges_start));
        at_phase(10.0);
        pulse(SOURCE_TRIG, 20.0);
        repeat (20) @(posedge clk);
        if (ready !== 1'b0)
            fail("ready with sw_ok held low after trig");
        switch_mode = SWITCH_FOLLOWS;
        expect_ready();

        // sw_ok glitches between clock edges are never sampled
        begin_case("sw_ok glitching between edges");
        switch_mode = SWITCH_DRIVEN;
        switch_driven = 1'b0;
        at_phase(10.0);
        pulse(SOURCE_PD, 20.0);
        wait_wake(5);
        for (int glitch = 0; glitch < 20; glitch++) begin
            at_phase(EDGE_MARGIN + glitch * 2.5);
            switch_driven = 1'b1;
            #(PERIOD - 2.0 * EDGE_MARGIN - glitch * 2.5 - 1.0);
            switch_driven = 1'b0;
        end
        @(posedge clk);
        if (ready !== 1'b0)
            fail("ready after sw_ok glitches that no edge sampled");

        // A glitch across one edge passes a two-flop synchroniser
        begin_case("sw_ok glitching across an edge");
        at_phase(PERIOD - 5.0);
        switch_driven = 1'b1;
        #(10.0);
        switch_driven = 1'b0;
        repeat (3) @(posedge clk);
        if (ready !== 1'b1)
            fail("no READY after an sw_ok glitch that one edge sampled");
        switch_mode = SWITCH_FOLLOWS;
        at_phase(10.0);
        pulse(SOURCE_PD, 20.0);
        expect_ready();

        // sw_ok high before the wake-up starts
        begin_case("sw_ok high from the start");
        switch_mode   = SWITCH_DRIVEN;
        switch_driven = 1'b1;
        at_phase(10.0);
        pulse(SOURCE_PD, 20.0);
        expect_ready();
        if (wake_at_ready != 4)
            fail($sformatf("READY after %0d cycles in WAKE with sw_ok high throughout", wake_at_ready));
        switch_mode = SWITCH_FOLLOWS;

        // Clock stopped in READY
        begin_case("clock stopped in READY");
        edges_start = edges_total;
        repeat (40) begin
            @(posedge clk);
            #(EDGE_MARGIN);
            if (gated_clk !== 1'b0)
                fail("gated clock high in READY");
        end
        if (edges_total != edges_start)
            fail($sformatf("%0d gated clock edges in READY", edges_total - edges_start));

        // Clears with clk stopped at either level
        for (int level = 0; level < 2; level++)
            for (int source = SOURCE_PD; source <= SOURCE_RESET; source++) begin
                begin_case($sformatf("%s with clk stopped %s, from READY", source_name(source),
                                     level ? "high" : "low"));
                if (level)
                    @(posedge clk);
                else
                    @(negedge clk);
                #(EDGE_MARGIN);
                clock_run = 1'b0;
                #(2.0 * PERIOD);
                pulse(source, 10.0);
                #(2.0 * PERIOD);
                if (ready !== 1'b0 || en !== 1'b0)
                    fail($sformatf("en %b ready %b after the clear with clk stopped", en, ready));
                clock_run = 1'b1;
                expect_ready();

                begin_case($sformatf("%s with clk stopped %s, in WAKE", source_name(source),
                                     level ? "high" : "low"));
                at_phase(10.0);
                pulse(SOURCE_PD, 20.0);
                wait_wake(2);
                if (level)
                    @(posedge clk);
                else
                    @(negedge clk);
                #(EDGE_MARGIN);
                clock_run = 1'b0;
                #(PERIOD);
                pulse(source, 10.0);
                #(PERIOD);
                if (ready !== 1'b0 || en !== 1'b0)
                    fail($sformatf("en %b ready %b after the clear with clk stopped", en, ready));
                clock_run = 1'b1;
                expect_ready();
            end

        $display("bench complete: %0d cases, %0d gated clock edges", cases, edges_total);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
