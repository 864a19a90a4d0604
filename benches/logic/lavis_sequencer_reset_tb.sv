// ============================================================================
// lavis_sequencer_reset_tb.sv  Unknown outputs of the sequencer after a clear
// ============================================================================

`timescale 1ns/10ps

module lavis_sequencer_reset_tb;

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    localparam real PERIOD       = 62.5;
    localparam real SWITCH_DELAY = 400.0;
    localparam real EDGE_MARGIN  = 0.3;
    localparam int  WAIT_LIMIT   = 40;
    localparam int  REPORT_LIMIT = 20;
    localparam real RUN_LIMIT    = 1.0e6;

    localparam int  SOURCE_RESET = 0;
    localparam int  SOURCE_PD    = 1;
    localparam int  SOURCE_TRIG  = 2;

    // ------------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------------

    // Every input but clk starts unknown, as the flops do, and the first
    // clear comes 1 ns in.
    logic clk   = 1'b0;
    logic rst_n = 1'bx;
    logic pd    = 1'bx;
    logic trig  = 1'bx;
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

    always #(PERIOD / 2) clk = ~clk;

    // sw_ok follows en after the switch's turn-on time and drops with it.
    // The delay is inertial, so a shorter en pulse closes nothing.
    assign #(SWITCH_DELAY, 0) sw_ok = en === 1'b1;

    // ------------------------------------------------------------------------
    // Unknowns
    // ------------------------------------------------------------------------

    string case_name = "power-up";
    logic  counting  = 1'b0;
    int    unknowns  = 0;
    int    cases     = 0;
    int    missed    = 0;

    // Icarus gives $isunknown of a concatenation wrongly, so the parity of
    // the three outputs stands in for it.
    task automatic sample(input string when);
        if (counting && (^{en, ready, gated_clk}) === 1'bx) begin
            unknowns++;
            if (unknowns <= REPORT_LIMIT)
                $display("UNKNOWN %10.2f ns  %s, %s: en %b ready %b gated clock %b",
                         $realtime, case_name, when, en, ready, gated_clk);
        end
    endtask

    // Each change is read 10 ps later, once the zero-delay logic has
    // settled, and every clock phase is read as well, so that an output
    // that stays unknown is counted too.
    always @(en or ready or gated_clk) begin
        #(0.01);
        sample("after a change");
    end

    always @(clk) begin
        #(EDGE_MARGIN);
        sample("clock phase");
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    int release_edges = 0;
    int wake_edges    = 0;

    always @(rst_n or pd or trig)
        if (rst_n !== 1'b1 || pd !== 1'b0 || trig !== 1'b0) begin
            release_edges = 0;
            wake_edges    = 0;
        end

    always @(posedge gated_clk) begin
        if (en === 1'b1)
            wake_edges++;
        if (release_edges < 2)
            release_edges++;
    end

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

    task automatic miss(input string what);
        missed++;
        $display("MISS %10.2f ns  %s: %s", $realtime, case_name, what);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #(EDGE_MARGIN);
    endtask

    task automatic wait_ready();
        int cycles;
        cycles = 0;
        while (ready !== 1'b1 && cycles < WAIT_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        if (ready !== 1'b1)
            miss("no READY");
        wait_cycles(2);
    endtask

    // Waits until the clear has been released for count gated clock edges,
    // then until en has been high for wake edges, where wake is at least 0
    task automatic wait_state(input int count, input int wake);
        int cycles;
        cycles = 0;
        while (!(release_edges >= count && (wake < 0 || (en === 1'b1 && wake_edges == wake)))
               && cycles < WAIT_LIMIT) begin
            @(posedge gated_clk or posedge clk);
            #(EDGE_MARGIN);
            cycles++;
        end
        if (!(release_edges >= count && (wake < 0 || (en === 1'b1 && wake_edges == wake))))
            miss("state not reached");
    endtask

    task automatic clear_case(input int source, input string state);
        case_name = $sformatf("%s in %s", source_name(source), state);
        cases++;
        #(EDGE_MARGIN);
        set_clear(source, 1'b1);
        wait_cycles(1);
        set_clear(source, 1'b0);
        wait_ready();
    endtask

    // pd falls with clk low, so no early edge comes with the release
    task automatic start_wake();
        @(posedge clk);
        #(40.0);
        pd = 1'b1;
        #(20.0);
        pd = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int    first;
    int    holder;
    string first_name;

    initial begin
        if (!$value$plusargs("clear=%s", first_name))
            first_name = "rst_n";
        first = first_name == "pd" ? SOURCE_PD : first_name == "trig" ? SOURCE_TRIG : SOURCE_RESET;
        case_name = $sformatf("power-up cleared by %s", source_name(first));

        // Power-up: the chosen clear is applied while the others are idle
        #(1.0);
        rst_n = 1'b1;
        pd    = 1'b0;
        trig  = 1'b0;
        set_clear(first, 1'b1);
        counting = 1'b1;
        wait_cycles(3);
        set_clear(first, 1'b0);
        wait_ready();

        for (int source = SOURCE_RESET; source <= SOURCE_TRIG; source++) begin
            case_name = $sformatf("%s in OFF, during a clear by %s", source_name(source),
                                  source_name(source == SOURCE_PD ? SOURCE_TRIG : SOURCE_PD));
            cases++;
            @(posedge clk);
            #(10.0);
            holder = source == SOURCE_PD ? SOURCE_TRIG : SOURCE_PD;
            set_clear(holder, 1'b1);
            wait_cycles(1);
            set_clear(source, 1'b1);
            wait_cycles(1);
            set_clear(holder, 1'b0);
            wait_cycles(1);
            set_clear(source, 1'b0);
            wait_ready();

            for (int count = 0; count < 2; count++) begin
                start_wake();
                wait_state(count, -1);
                clear_case(source, $sformatf("OFF after %0d release edges", count));
            end

            for (int wake = 0; wake <= 4; wake++) begin
                start_wake();
                wait_state(2, wake);
                clear_case(source, $sformatf("WAKE after %0d cycles", wake));
            end

            clear_case(source, "READY");
        end

        $display("reset test complete: %0d cases, %0d states not reached", cases, missed);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #(RUN_LIMIT);
        $display("reset test stopped at the run limit");
        $finish;
    end

endmodule
