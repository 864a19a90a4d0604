// ============================================================================
// lavis_model.sv  Real-number model of the Lavis protected input
// ============================================================================

`timescale 1ns / 1ps

// pad is the open-circuit voltage of the source behind SOURCE_OHM, and ain
// the voltage on the converter's load (LOAD_OHM in series with LOAD_FARAD),
// both in volts. The switch's effect is carried by ain alone, which follows
// pad through one pole whose time constant is recomputed at every update.
// Currents cannot flow back through a real port, so pad_current and
// clamp_current (amperes) are read by hierarchical name.
//
// TABLE is written by scripts/model_bench.py from the block runs of one
// corner. The model holds its figures at that corner's process and
// temperature only.

module lavis_model #(
    parameter        TABLE       = "lavis_model.table",
    parameter real   SOURCE_OHM  = 1.0e3,
    parameter real   LOAD_OHM    = 0.0,
    parameter real   LOAD_FARAD  = 4.0e-12,
    parameter real   STEP_NS     = 0.01
) (
    input  real  pad,
    output real  ain,
    input  real  vdd,
    input  logic pd,
    input  logic clk,
    input  logic rst_n,
    output logic ready
);

    localparam int  POINTS       = 256;
    localparam int  VDD_POINTS   = 8;
    localparam int  WAKE_CYCLES  = 3;
    localparam real SETTLED_VOLT = 1.0e-9;

    typedef enum logic [1:0] {PAD_AXIS, VDD_AXIS, CLAMP_AXIS} axis_t;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    logic       trig;
    logic       hold;
    logic       clear_n;
    logic       gated_clk;
    logic [1:0] release_sync;
    logic [1:0] switch_sync;
    logic       wake;
    logic       active;
    int         wake_cycles;
    logic       en_sw;
    logic       sw_ok;
    int         hold_ticket;
    int         switch_ticket;

    real        ain_node;
    real        settled;
    real        tau;
    real        last;
    logic       closed;

    // Read by hierarchical name only
    /* verilator lint_off UNUSEDSIGNAL */
    real        pad_current;
    real        clamp_current;
    /* verilator lint_on UNUSEDSIGNAL */

    // ------------------------------------------------------------------------
    // Parameter table
    // ------------------------------------------------------------------------

    real axis_volt  [3][POINTS];
    int  axis_count [3];
    real ron_ohm    [POINTS][VDD_POINTS];
    real clamp_amp  [POINTS];

    real pad_farad;
    real ain_farad;
    real trigger_volt;
    real clear_ns;
    real switch_on_ns;
    real leakage_amp;
    real powerdown_amp;

    // Every key must appear, every grid point must be filled and no line may
    // hold more than its fields, or the run stops, so a truncated or garbled
    // table is never read as zeros.
    initial begin : read_table
        int    file;
        axis_t axis;
        int    row;
        int    column;
        int    scalars;
        int    ron_points;
        int    clamp_points;
        real   value;
        string line;
        string key;
        string rest;

        axis_count   = '{0, 0, 0};
        scalars      = 0;
        ron_points   = 0;
        clamp_points = 0;

        // Start cleared with the switch open, as after power-up
        trigger_volt  = 1.0e9;
        trig          = 1'b0;
        hold          = 1'b1;
        release_sync  = 2'b00;
        switch_sync   = 2'b00;
        wake          = 1'b0;
        active        = 1'b0;
        wake_cycles   = 0;
        sw_ok         = 1'b0;
        hold_ticket   = 0;
        switch_ticket = 0;
        ain_node      = 0.0;
        settled       = 0.0;
        tau           = 1.0;
        last          = 0.0;
        closed        = 1'b0;

        file = $fopen(TABLE, "r");
        if (file == 0)
            $fatal(1, "lavis_model: cannot open %s", TABLE);

        while ($fgets(line, file) > 0) begin
            rest = "";
            if ($sscanf(line, "%s", key) < 1 || key.substr(0, 0) == "#")
                continue;

            if (key == "ron_ohm") begin
                if ($sscanf(line, "%s %d %d %g %s", key, row, column, value, rest) != 4 || rest != ""
                    || row < 0 || row >= POINTS || column < 0 || column >= VDD_POINTS)
                    $fatal(1, "lavis_model: %s: bad line: %s", TABLE, line);
                ron_ohm[row][column] = value;
                ron_points += 1;
            end else if (key == "pad_volt" || key == "vdd_volt" || key == "clamp_volt" || key == "clamp_amp") begin
                axis = key == "pad_volt" ? PAD_AXIS : key == "vdd_volt" ? VDD_AXIS : CLAMP_AXIS;
                if ($sscanf(line, "%s %d %g %s", key, row, value, rest) != 3 || rest != "" || row < 0
                    || row >= (axis == VDD_AXIS ? VDD_POINTS : POINTS))
                    $fatal(1, "lavis_model: %s: bad line: %s", TABLE, line);
                if (key == "clamp_amp") begin
                    clamp_amp[row] = value;
                    clamp_points += 1;
                end else begin
                    axis_volt[axis][row] = value;
                    if (row >= axis_count[axis])
                        axis_count[axis] = row + 1;
                end
            end else begin
                if ($sscanf(line, "%s %g %s", key, value, rest) != 2 || rest != "")
                    $fatal(1, "lavis_model: %s: bad line: %s", TABLE, line);
                scalars += 1;
                if (key == "pad_farad")
                    pad_farad = value;
                else if (key == "ain_farad")
                    ain_farad = value;
                else if (key == "trigger_volt")
                    trigger_volt = value;
                else if (key == "clear_ns")
                    clear_ns = value;
                else if (key == "switch_on_ns")
                    switch_on_ns = value;
                else if (key == "leakage_amp")
                    leakage_amp = value;
                else if (key == "powerdown_amp")
                    powerdown_amp = value;
                else
                    $fatal(1, "lavis_model: %s: unknown key %s", TABLE, key);
            end
        end
        $fclose(file);

        if (scalars != 7 || axis_count[PAD_AXIS] < 2 || axis_count[VDD_AXIS] < 1 || axis_count[CLAMP_AXIS] < 2
            || ron_points != axis_count[PAD_AXIS]*axis_count[VDD_AXIS] || clamp_points != axis_count[CLAMP_AXIS])
            $fatal(1, "lavis_model: %s is incomplete (%0d of 7 scalars, %0d Ron points, %0d clamp points)",
                   TABLE, scalars, ron_points, axis_count[CLAMP_AXIS]);
        if (clear_ns <= 0.0 || switch_on_ns <= 0.0 || pad_farad + ain_farad + LOAD_FARAD <= 0.0)
            $fatal(1, "lavis_model: %s: delays and capacitances must be positive", TABLE);

        // Inputs may have settled before the table was read.
        trig = vdd >= trigger_volt;
        follow_pd();
    end

    // ------------------------------------------------------------------------
    // Interpolation
    // ------------------------------------------------------------------------

    // Fractional index of value on an ascending axis, held at its ends
    function automatic real position(input axis_t axis, input real value);
        int low;
        int high;
        int middle;

        low  = 0;
        high = axis_count[axis] - 1;
        if (high < 1 || value <= axis_volt[axis][0])
            return 0.0;
        if (value >= axis_volt[axis][high])
            return real'(high);
        while (high - low > 1) begin
            middle = (low + high)/2;
            if (value < axis_volt[axis][middle])
                high = middle;
            else
                low = middle;
        end
        return low + (value - axis_volt[axis][low])/(axis_volt[axis][low + 1] - axis_volt[axis][low]);
    endfunction

    // Lower grid index of a fractional position, one short of the last point
    function automatic int below(input axis_t axis, input real place);
        int index;

        index = int'($floor(place));
        return index > axis_count[axis] - 2 ? (axis_count[axis] > 1 ? axis_count[axis] - 2 : 0) : index;
    endfunction

    // A table of one supply serves every VDD.
    function automatic real ron_at(input real volt, input real supply);
        real across;
        real up;
        int  row;
        int  column;
        int  step;

        across = position(PAD_AXIS, volt);
        up     = position(VDD_AXIS, supply);
        row    = below(PAD_AXIS, across);
        column = below(VDD_AXIS, up);
        step   = axis_count[VDD_AXIS] > 1 ? 1 : 0;
        across = across - row;
        up     = up - column;
        return (1.0 - across)*(1.0 - up)*ron_ohm[row][column] + across*(1.0 - up)*ron_ohm[row + 1][column]
             + (1.0 - across)*up*ron_ohm[row][column + step] + across*up*ron_ohm[row + 1][column + step];
    endfunction

    function automatic real clamp_at(input real supply);
        real place;
        int  index;

        place = position(CLAMP_AXIS, supply);
        index = below(CLAMP_AXIS, place);
        return (1.0 - (place - index))*clamp_amp[index] + (place - index)*clamp_amp[index + 1];
    endfunction

    // ------------------------------------------------------------------------
    // Detector and power-down gating
    // ------------------------------------------------------------------------

    // The trigger has no hysteresis, since the block run ramps VDD up only.
    // hold is the gating's clear: it rises with pd and falls clear_ns after
    // pd, so the sequencer's first edge may be the next clk edge but one.
    task automatic follow_pd();
        hold_ticket += 1;
        if (pd !== 1'b0)
            hold = 1'b1;
        else
            fork
                begin : release_hold
                    automatic int ticket = hold_ticket;
                    /* verilator lint_off ZERODLY */  // a table delay, checked positive on reading
                    #(clear_ns);
                    /* verilator lint_on ZERODLY */
                    if (ticket == hold_ticket)
                        hold = 1'b0;
                end
            join_none
    endtask

    always @(vdd)
        trig = vdd >= trigger_volt;

    always @(pd)
        follow_pd();

    assign clear_n = rst_n & ~hold & ~trig;

    // ------------------------------------------------------------------------
    // Sequencer, as rtl/lavis_sequencer.sv
    // ------------------------------------------------------------------------

    // The clock gate passes clk while the clear is released and the state is
    // not READY. A clear released while clk is high gives an early edge,
    // which the release synchroniser counts, as the macro's gate does.
    assign gated_clk = clk & clear_n & ~active;

    always @(posedge gated_clk or negedge clear_n)
        if (!clear_n) begin
            release_sync <= 2'b00;
            switch_sync  <= 2'b00;
            wake         <= 1'b0;
            active       <= 1'b0;
            wake_cycles  <= 0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            if (release_sync[1]) begin
                switch_sync <= {switch_sync[0], sw_ok};
                wake        <= 1'b1;
                if (wake && wake_cycles != WAKE_CYCLES)
                    wake_cycles <= wake_cycles + 1;
                if (wake && wake_cycles == WAKE_CYCLES && switch_sync[1])
                    active <= 1'b1;
            end
        end

    assign ready = active & ~pd & ~trig & ~hold;

    // ------------------------------------------------------------------------
    // Switch
    // ------------------------------------------------------------------------

    // en_sw opens the switch at once and closes it switch_on_ns after it
    // rises. The gate ramp before sw_ok is not modelled, and ready cannot
    // rise during it.
    assign en_sw = wake & ~trig & ~pd & ~hold;

    task automatic follow_en_sw();
        switch_ticket += 1;
        if (!en_sw)
            sw_ok = 1'b0;
        else
            fork
                begin : finish_switch
                    automatic int ticket = switch_ticket;
                    /* verilator lint_off ZERODLY */  // a table delay, checked positive on reading
                    #(switch_on_ns);
                    /* verilator lint_on ZERODLY */
                    if (ticket == switch_ticket)
                        sw_ok = 1'b1;
                end
            join_none
    endtask

    always @(en_sw)
        follow_en_sw();

    // ------------------------------------------------------------------------
    // Pole
    // ------------------------------------------------------------------------

    // ain is advanced over each interval with the inputs that held during it,
    // every STEP_NS while it moves and at every input event once it is
    // within SETTLED_VOLT, so it is valid between updates as the last one.
    always begin : pole
        if (closed && (ain_node - settled > SETTLED_VOLT || settled - ain_node > SETTLED_VOLT))
            #(STEP_NS);
        else
            @(pad, vdd, sw_ok, trig);

        if (closed)
            ain_node = settled + (ain_node - settled)*$exp(-($realtime - last)*1.0e-9/tau);
        last   = $realtime;
        closed = sw_ok & ~trig;

        if (trig)
            ain_node = 0.0;
        if (closed) begin
            tau = SOURCE_OHM*(pad_farad + ain_farad + LOAD_FARAD) + ron_at(ain_node, vdd)*(ain_farad + LOAD_FARAD)
                + LOAD_OHM*LOAD_FARAD;
            settled     = pad - leakage_amp*SOURCE_OHM;
            pad_current = (pad_farad + ain_farad + LOAD_FARAD)*(settled - ain_node)/tau + leakage_amp;
        end else
            pad_current = powerdown_amp;
        clamp_current = clamp_at(vdd);
    end

    assign ain = ain_node;

endmodule
