// Self-checking testbench for giro_cal around the channel's real-number model.
`timescale 1ns / 1ps

module giro_cal_tb;

    localparam real CLOCK_NS   = 100.0;
    localparam real READY_NS   = 20000.0;  // the specification's enable to calibrated-ready
    localparam int  FEEDBACK_CLOCKS = 12;
    localparam int  BIT_CLOCKS = 8;

    logic       CLK = 1'b0;
    logic       EN;
    logic       COMP;
    logic       WAKE;
    logic       MUTE;
    logic [5:0] TRIM;
    logic       CAL_ERR;
    logic       READY;

    logic       ZC;
    real        TAC_OUT;
    real        offset_mv = 0.0;
    logic       noisy = 1'b0;

    giro_cal dut (.*);

    giro_cross_model model (
        .EN        (EN),
        .WAKE      (WAKE),
        .MUTE      (MUTE),
        .TRIM      (TRIM),
        .ARM       (1'b0),
        .STOP      (1'b0),
        .HIT       (1'b0),
        .CHARGE_FC (-15.0),
        .OFFSET_MV (offset_mv),
        .NOISY     (noisy),
        .COMP      (COMP),
        .ZC        (ZC),
        .TAC_OUT   (TAC_OUT)
    );

    int failures       = 0;
    int reset_unknowns = 0;
    int cases          = 0;
    bit comp_forced    = 0;
    string parameter_file;

    // CLOCK

    initial begin
        #1;
        forever #(CLOCK_NS / 2) CLK = !CLK;
    end

    // MODEL'S THRESHOLD EQUATION

    // Offsets are stated in LSB of the corner, as the sum of the model's own
    // v_os and the case's offset referred to FAST.
    function automatic real lsb();
        return model.lsb_mv;
    endfunction

    function automatic real case_offset_mv(real offset_lsb);
        return offset_lsb * model.lsb_mv - model.v_os_mv;
    endfunction

    function automatic int clamp_code(int code);
        return code < 0 ? 0 : code > 63 ? 63 : code;
    endfunction

    // Largest code whose threshold with MUTE high lies below zero. A tie at
    // exactly zero leaves COMP low, so the code below it is taken.
    function automatic int equation_code(real offset_lsb);
        real limit;
        limit = 32.5 - offset_lsb;
        return clamp_code($rtoi($ceil(limit)) - 1);
    endfunction

    function automatic bit threshold_below_zero(real offset_lsb, int code);
        return offset_lsb + real'(code) - 32.0 - 0.5 < 0.0;
    endfunction

    // OUTPUT MONITOR

    logic [9:0] outputs;
    int         gated_clock_edges;
    real        en_rise, mute_rise, wake_fall, mute_fall, ready_rise;
    int         mute_changes, wake_changes, ready_changes;

    assign outputs = {WAKE, MUTE, TRIM, CAL_ERR, READY};

    always @(posedge dut.clock) if (!EN) gated_clock_edges++;
    always @(posedge EN)    en_rise = $realtime;
    always @(posedge MUTE)  mute_rise = $realtime;
    always @(negedge MUTE)  mute_fall = $realtime;
    always @(negedge WAKE)  wake_fall = $realtime;
    always @(posedge READY) ready_rise = $realtime;
    always @(MUTE)  mute_changes++;
    always @(WAKE)  wake_changes++;
    always @(READY) ready_changes++;

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0t ps: %s", $time, message);
    endtask

    task automatic check_reset_state(string where);
        if ((^outputs) === 1'bx) begin
            reset_unknowns++;
            fail($sformatf("%s: unknown output %b", where, outputs));
        end else if (outputs !== {1'b1, 1'b0, 6'd32, 1'b0, 1'b0})
            fail($sformatf("%s: outputs %b are not the reset state", where, outputs));
        if (COMP !== 1'b0 && !comp_forced)
            fail($sformatf("%s: COMP is %b in power-down", where, COMP));
    endtask

    task automatic check_near(string what, real value, real low, real high);
        if (!(value >= low && value <= high))
            fail($sformatf("%s is %0.1f ns, outside %0.1f to %0.1f ns", what, value, low, high));
    endtask

    // SEARCH MONITOR

    // How the comparator decides in a case: by the model's equation, stuck
    // at one level, or with noise, where only the bit order is known.
    typedef enum {BY_EQUATION, STUCK_HIGH, STUCK_LOW, WITH_NOISE} decision_t;

    // Samples TRIM and MUTE at the falling CLK edges of the search, one trial
    // code a bit from the MSB down, and checks that MUTE, and with it the
    // half-LSB cell, stays on until the final code is set.
    task automatic check_search(decision_t decision, real offset_lsb, output int final_code);
        logic [5:0] trial, kept;
        bit         keep;
        int         wrong_trials = 0;
        int         mute_drops = 0;

        @(negedge WAKE);
        repeat (FEEDBACK_CLOCKS + 1) @(negedge CLK);

        trial = 6'd32;
        for (int bit_step = 0; bit_step < 6; bit_step++) begin
            int position;
            position = 5 - bit_step;

            for (int clock_step = 0; clock_step < BIT_CLOCKS; clock_step++) begin
                if (MUTE !== 1'b1) mute_drops++;
                if (decision == WITH_NOISE) begin
                    if (clock_step == 0) trial = TRIM;
                    if (TRIM !== trial || trial[position] !== 1'b1
                            || (position > 0 && (trial & ((6'd1 << position) - 6'd1)) != 0)) begin
                        wrong_trials++;
                        $display("  bit %0d, clock %0d: TRIM %b is not a trial of that bit", position, clock_step, TRIM);
                    end
                end else if (TRIM !== trial) begin
                    wrong_trials++;
                    $display("  bit %0d, clock %0d: TRIM %b, expected trial %b", position, clock_step, TRIM, trial);
                end
                @(negedge CLK);
            end

            case (decision)
                BY_EQUATION: keep = threshold_below_zero(offset_lsb, trial);
                STUCK_HIGH:  keep = 1'b1;
                STUCK_LOW:   keep = 1'b0;
                default:     keep = 1'b0;
            endcase
            kept = trial;
            kept[position] = keep;
            if (position > 0) kept[position - 1] = 1'b1;
            trial = kept;
        end

        if (wrong_trials != 0)
            fail($sformatf("%0d search samples out of the bit order", wrong_trials));
        if (mute_drops != 0)
            fail($sformatf("MUTE low at %0d search samples", mute_drops));
        if (MUTE !== 1'b0)
            fail("MUTE still high after the search");
        final_code = decision == WITH_NOISE ? TRIM : trial;
    endtask

    // CALIBRATION

    // Holds EN low with CLK running, wakes the channel and checks the
    // sequence, the bit order and the final code.
    task automatic calibrate(string name, decision_t decision, real offset_lsb, real en_delay,
                             int tolerance = 0);
        int expected, searched;
        bit wanted_error;

        cases++;
        offset_mv = case_offset_mv(offset_lsb);
        EN = 1'b0;
        gated_clock_edges = 0;
        repeat (10) begin
            @(negedge CLK);
            check_reset_state($sformatf("%s, power-down", name));
        end
        if (gated_clock_edges != 0)
            fail($sformatf("%s: %0d gated clock edges in power-down", name, gated_clock_edges));

        #(en_delay);
        {mute_changes, wake_changes, ready_changes} = '0;
        EN = 1'b1;
        fork
            check_search(decision, offset_lsb, searched);
        join_none
        fork
            @(posedge READY);
            #(READY_NS) fail($sformatf("%s: READY did not rise within %0.0f ns of EN", name, READY_NS));
        join_any
        disable fork;
        repeat (2) @(negedge CLK);

        case (decision)
            BY_EQUATION: expected = equation_code(offset_lsb);
            STUCK_HIGH:  expected = 63;
            STUCK_LOW:   expected = 0;
            default:     expected = equation_code(offset_lsb);
        endcase
        wanted_error = decision == WITH_NOISE ? TRIM == 0 || TRIM == 63 : expected == 0 || expected == 63;

        if ((^outputs) === 1'bx)
            fail($sformatf("%s: unknown output %b after calibration", name, outputs));
        if (decision != WITH_NOISE && searched != expected)
            fail($sformatf("%s: the trials lead to code %0d, the equation to %0d", name, searched, expected));
        if (TRIM > expected + tolerance || TRIM + tolerance < expected)
            fail($sformatf("%s: offset %0.2f LSB gives code %0d, expected %0d within %0d",
                           name, offset_lsb, TRIM, expected, tolerance));
        if (CAL_ERR !== wanted_error)
            fail($sformatf("%s: CAL_ERR %b at code %0d", name, CAL_ERR, TRIM));
        check_near("EN to MUTE rise", mute_rise - en_rise, 100.0, 300.0);
        check_near("MUTE rise to WAKE fall", wake_fall - mute_rise, 4399.0, 4401.0);
        check_near("WAKE fall to MUTE fall", mute_fall - wake_fall, 5999.0, 6001.0);
        check_near("MUTE fall to READY", ready_rise - mute_fall, 999.0, 1001.0);
        check_near("EN to READY", ready_rise - en_rise, 0.0, READY_NS);
        if (mute_changes != 2 || wake_changes != 1 || ready_changes != 1)
            fail($sformatf("%s: MUTE, WAKE and READY changed %0d, %0d and %0d times",
                           name, mute_changes, wake_changes, ready_changes));

        // Calibrated state holds with CLK running
        repeat (20) @(negedge CLK);
        if (mute_changes != 2 || wake_changes != 1 || ready_changes != 1 || TRIM != searched)
            fail($sformatf("%s: outputs moved after READY", name));

        $display("%-12s offset %7.2f LSB (%7.3f mV): code %2d, expected %2d, CAL_ERR %b, READY %0.1f ns after EN",
                 name, offset_lsb, offset_lsb * lsb(), TRIM, expected, CAL_ERR, ready_rise - en_rise);
    endtask

    // Drops EN a given time after its rise and checks that every output
    // returns to the reset state at once.
    task automatic drop_enable(string name, real offset_lsb, real after_ns);
        cases++;
        offset_mv = case_offset_mv(offset_lsb);
        @(negedge CLK);
        EN = 1'b1;
        #(after_ns) EN = 1'b0;
        #1 check_reset_state(name);
        $display("%-12s EN dropped %0.0f ns after its rise", name, after_ns);
    endtask

    // TESTS

    real fractions [4] = '{0.0, 0.3, 0.7, 0.85};  // kept clear of the ties at half an LSB
    real noisy_offsets [] = '{-17.3, 0.2, 12.6};
    int  tolerance;

    // Every flop starts unknown. EN starts high and falls at 1 ns, since an
    // asynchronous reset needs an edge in simulation and the logic reports
    // an unknown EN as an error.
    initial begin
        EN = 1'b1;
        #1 EN = 1'b0;
        wait (model.loaded === 1'b1);
        if (!$value$plusargs("model_parameters=%s", parameter_file))
            $fatal(1, "giro_cal_tb: no parameter file");
        $display("parameters %s: v_os %0.4f mV, LSB %0.4f mV, sigma_c %0.4f mV",
                 parameter_file, model.v_os_mv, model.lsb_mv, model.sigma_c_mv);

        // Reset test from power-up with the clock running
        #200;
        check_reset_state("after power-up");

        // Offsets across the trim range and beyond both ends
        for (int step = -40; step <= 40; step++)
            calibrate("sweep", BY_EQUATION, real'(step) + fractions[(step % 4 + 4) % 4],
                      7.0 * ((step % 13 + 13) % 13));
        calibrate("low end", BY_EQUATION, -30.8, 20.0);
        calibrate("low end", BY_EQUATION, -30.2, 40.0);
        calibrate("high end", BY_EQUATION, 31.2, 60.0);
        calibrate("high end", BY_EQUATION, 31.8, 80.0);

        // Comparator noise with fixed seeds. A decision near the threshold
        // can go either way, so the final code may lie as many codes from the
        // noiseless one as 3 sigma_c spans, plus one.
        tolerance = $rtoi($ceil(3.0 * model.sigma_c_mv / model.lsb_mv)) + 1;
        noisy = 1'b1;
        foreach (noisy_offsets[index])
            for (int seed = 1; seed <= 4; seed++) begin
                model.noise_seed = 1000 * index + seed;
                calibrate($sformatf("noise %0d", seed), WITH_NOISE, noisy_offsets[index], 11.0 * seed, tolerance);
            end
        noisy = 1'b0;

        // COMP stuck at either level
        comp_forced = 1;
        force model.COMP = 1'b1;
        calibrate("stuck high", STUCK_HIGH, 0.0, 30.0);
        force model.COMP = 1'b0;
        calibrate("stuck low", STUCK_LOW, 0.0, 30.0);
        release model.COMP;
        comp_forced = 0;

        // EN dropped in each phase, then raised again
        drop_enable("bias drop", -6.3, 2000.0);
        calibrate("after drop", BY_EQUATION, -6.3, 0.0);
        drop_enable("search drop", 9.1, 7000.0);
        calibrate("after drop", BY_EQUATION, 9.1, 25.0);
        drop_enable("unmute drop", 3.7, 11050.0);
        calibrate("after drop", BY_EQUATION, 3.7, 50.0);
        drop_enable("ready drop", 3.7, 15000.0);
        calibrate("after drop", BY_EQUATION, 3.7, 75.0);

        // CLK running in a long power-down
        EN = 1'b0;
        gated_clock_edges = 0;
        repeat (200) @(negedge CLK);
        check_reset_state("long power-down");
        if (gated_clock_edges != 0)
            fail($sformatf("%0d gated clock edges in a long power-down", gated_clock_edges));

        $display("%0d cases", cases);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
