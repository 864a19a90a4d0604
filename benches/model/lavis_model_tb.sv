// ============================================================================
// lavis_model_tb.sv  Model runs behind the model bench's figures
// ============================================================================

`timescale 1ns / 1ps

// Each line printed is a sample that scripts/model_bench.py reduces to a
// figure: settle TIME AIN, ron LEVEL LOW HIGH WAIT START END, trigger VDD
// AIN, wake PHASE DELAY. The model updates ain at input events and every
// STEP_NS after them, so ain is read half a step after the instant that
// matters, where it holds the update made at that instant.

module lavis_model_tb #(
    parameter        TABLE      = "lavis_model.table",
    parameter real   SUPPLY     = 1.2,
    parameter real   LOAD_OHM   = 0.0,
    parameter real   LOAD_FARAD = 4.0e-12,
    parameter real   LEVEL_STEP = 5.0e-3
);

    localparam real PERIOD   = 62.5;
    localparam real RELEASE  = 16*PERIOD;
    localparam real START    = 2500.0;
    localparam int  PHASES   = 64;
    localparam real SETTLE   = 40.0;
    localparam real PROBE    = 0.05;
    localparam real DELTA    = 1.0e-3;
    localparam real STEP     = 0.01;
    localparam real RON_STEP = 0.05;

    // ------------------------------------------------------------------------
    // Clock, reset and power-down
    // ------------------------------------------------------------------------

    logic clk;
    logic rst_n;
    logic pd;

    initial begin
        clk = 1'b0;
        forever begin
            clk = 1'b1;
            #(PERIOD/2);
            clk = 1'b0;
            #(PERIOD/2);
        end
    end

    initial begin
        rst_n = 1'b0;
        pd    = 1'b1;
        #100.0 rst_n = 1'b1;
        #(RELEASE + 2.0 - 100.0) pd = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Settling through the 1 kOhm source
    // ------------------------------------------------------------------------

    real  settle_pad;
    real  settle_ain;
    real  settle_vdd;
    logic settle_ready;

    lavis_model #(.TABLE(TABLE), .SOURCE_OHM(1.0e3), .LOAD_OHM(LOAD_OHM), .LOAD_FARAD(LOAD_FARAD),
                  .STEP_NS(STEP)) settle_model (
        .pad(settle_pad), .ain(settle_ain), .vdd(settle_vdd),
        .pd(pd), .clk(clk), .rst_n(rst_n), .ready(settle_ready)
    );

    // The source ramps from 0 V to SUPPLY in 1 ns, as in the settle bench.
    initial begin
        settle_vdd = SUPPLY;
        settle_pad = 0.0;
        #(START);
        $display("settle_ready %0d", settle_ready);
        for (int index = 1; index <= 100; index++) begin
            #0.01 settle_pad = SUPPLY*index/100.0;
        end
    end

    initial begin
        #(START - 0.5 + STEP/2);
        repeat (221) begin
            #0.5 $display("settle %.4f %.9e", $realtime - START, settle_ain);
        end
    end

    // ------------------------------------------------------------------------
    // On-resistance from the pole with no source or sampler resistance
    // ------------------------------------------------------------------------

    real  ron_pad;
    real  ron_ain;
    real  ron_vdd;
    logic ron_ready;

    lavis_model #(.TABLE(TABLE), .SOURCE_OHM(0.0), .LOAD_OHM(0.0), .LOAD_FARAD(LOAD_FARAD),
                  .STEP_NS(RON_STEP)) ron_model (
        .pad(ron_pad), .ain(ron_ain), .vdd(ron_vdd),
        .pd(pd), .clk(clk), .rst_n(rst_n), .ready(ron_ready)
    );

    // ain settles at level - DELTA/2, then pad steps by DELTA and ain is
    // read PROBE later. The first level is mid-rail.
    task automatic probe(input real level);
        real settled;

        ron_pad = level - DELTA/2;
        #(SETTLE);
        settled = ron_ain;
        ron_pad = level + DELTA/2;
        #(PROBE + RON_STEP/2);
        $display("ron %.6f %.9e %.9e %.4f %.12e %.12e", level, level - DELTA/2, level + DELTA/2, PROBE,
                 settled, ron_ain);
        #(RON_STEP/2);
    endtask

    initial begin
        ron_vdd = SUPPLY;
        ron_pad = SUPPLY/2;
        #(START);
        $display("ron_ready %0d", ron_ready);
        probe(SUPPLY/2);
        for (int index = 0; index*LEVEL_STEP <= SUPPLY + 1.0e-9; index++)
            probe(index*LEVEL_STEP);
        $display("done");
        $finish;
    end

    // ------------------------------------------------------------------------
    // Trigger on a VDD ramp of 1 V/us
    // ------------------------------------------------------------------------

    real  trigger_pad;
    real  trigger_ain;
    real  trigger_vdd;
    logic trigger_ready;

    lavis_model #(.TABLE(TABLE), .LOAD_OHM(LOAD_OHM), .LOAD_FARAD(LOAD_FARAD), .STEP_NS(0.1)) trigger_model (
        .pad(trigger_pad), .ain(trigger_ain), .vdd(trigger_vdd),
        .pd(pd), .clk(clk), .rst_n(rst_n), .ready(trigger_ready)
    );

    initial begin
        trigger_vdd = SUPPLY;
        trigger_pad = SUPPLY/2;
        #(START);
        $display("trigger_ready %0d", trigger_ready);
        while (trigger_vdd < 4.0) begin
            #0.5 trigger_vdd = trigger_vdd + 1.0e-3;
            #0.5 $display("trigger %.4f %.6e", trigger_vdd, trigger_ain);
        end
    end

    // ------------------------------------------------------------------------
    // Wake-up from pd at every clock phase
    // ------------------------------------------------------------------------

    for (genvar phase = 0; phase < PHASES; phase++) begin : wake
        real  wake_pad;
        real  wake_ain;
        real  wake_vdd;
        logic wake_pd;
        logic wake_ready;

        lavis_model #(.TABLE(TABLE), .LOAD_OHM(LOAD_OHM), .LOAD_FARAD(LOAD_FARAD), .STEP_NS(0.1)) wake_model (
            .pad(wake_pad), .ain(wake_ain), .vdd(wake_vdd),
            .pd(wake_pd), .clk(clk), .rst_n(rst_n), .ready(wake_ready)
        );

        initial begin
            wake_vdd = SUPPLY;
            wake_pad = SUPPLY/2;
            wake_pd  = 1'b1;
            #(RELEASE + PERIOD*phase/PHASES) wake_pd = 1'b0;
        end

        initial begin
            #(RELEASE);
            if (wake_ready)
                $display("wake_early %0d", phase);
            @(posedge wake_ready);
            $display("wake %.4f %.4f", PERIOD*phase/PHASES, $realtime - RELEASE - PERIOD*phase/PHASES);
        end
    end

endmodule
