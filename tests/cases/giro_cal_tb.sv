// Self-checking testbench for giro_cal around a behavioural comparator.
`timescale 1ns / 1ps

module giro_cal_tb;

    localparam real CLOCK_NS = 100.0;
    localparam real LSB_MV   = 0.1;

    logic       CLK = 1'b0;
    logic       EN;
    logic       COMP = 1'b0;
    logic       WAKE;
    logic       MUTE;
    logic [5:0] TRIM;
    logic       CAL_ERR;
    logic       READY;

    giro_cal dut (.*);

    int failures       = 0;
    int reset_unknowns = 0;

    // CLOCK

    initial begin
        #1;
        forever #(CLOCK_NS / 2) CLK = !CLK;
    end

    // COMPARATOR MODEL

    // COMP is high when FAST, held at VREF_F, is above the threshold. The
    // disturbance inverts COMP in the clocks of a bit that the pattern names,
    // counted as the edge that ends the clock (1 to 8).
    real      offset_mv;
    logic [8:1] disturb_pattern = '0;
    int       edges_after_wake;
    logic     disturb;
    real      threshold_mv;

    always @*
        threshold_mv = offset_mv + (real'(TRIM) - 32.0) * LSB_MV - (MUTE ? LSB_MV / 2 : 0.0);

    always @(threshold_mv or disturb or EN)
        if (EN !== 1'b1) COMP <= #20 1'b0;
        else             COMP <= #20 (threshold_mv < 0.0) ^ disturb;

    always @(posedge CLK or negedge EN)
        if (!EN || WAKE) begin
            edges_after_wake <= 0;
            disturb          <= 1'b0;
        end else begin
            int edges, next_edge;
            edges = edges_after_wake + 1;
            edges_after_wake <= edges;
            next_edge = edges + 1 - dut.FEEDBACK_CLOCKS;  // counted from the first trial edge
            if (next_edge >= 1 && next_edge <= 48)
                disturb <= disturb_pattern[(next_edge % 8 == 0) ? 8 : next_edge % 8];
            else
                disturb <= 1'b0;
        end

    function automatic int expected_code(real offset);
        for (int code = 63; code >= 0; code--)
            if (offset + (code - 32) * LSB_MV - LSB_MV / 2 < 0.0)
                return code;
        return 0;
    endfunction

    // OUTPUT MONITOR

    logic [9:0] outputs;
    int         gated_clock_edges;
    real        en_rise, mute_rise, wake_fall, mute_fall, ready_rise;
    int         mute_changes, wake_changes, ready_changes;

    assign outputs = {WAKE, MUTE, TRIM, CAL_ERR, READY};

    always @(posedge dut.clock) if (!EN) gated_clock_edges++;
    always @(posedge EN)   en_rise = $realtime;
    always @(posedge MUTE) mute_rise = $realtime;
    always @(negedge MUTE) mute_fall = $realtime;
    always @(negedge WAKE) wake_fall = $realtime;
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
    endtask

    task automatic check_near(string what, real value, real low, real high);
        if (!(value >= low && value <= high))
            fail($sformatf("%s is %0.1f ns, outside %0.1f to %0.1f ns", what, value, low, high));
    endtask

    // Hold EN low for a while with CLK running, then wake and check the
    // sequence and the final code.
    task automatic calibrate(real offset, int wanted_code, logic wanted_error, real en_delay);
        offset_mv = offset;
        EN = 1'b0;
        gated_clock_edges = 0;
        repeat (10) begin
            @(negedge CLK);
            check_reset_state("power-down");
        end
        if (gated_clock_edges != 0)
            fail($sformatf("%0d gated clock edges in power-down", gated_clock_edges));

        #(en_delay);
        {mute_changes, wake_changes, ready_changes} = '0;
        EN = 1'b1;
        fork
            @(posedge READY);
            #15000 fail("READY did not rise within 15 us");
        join_any
        disable fork;
        repeat (2) @(negedge CLK);

        if ((^outputs) === 1'bx)
            fail($sformatf("unknown output %b after calibration", outputs));
        if (TRIM != wanted_code || CAL_ERR != wanted_error)
            fail($sformatf("offset %0.3f mV gives code %0d and CAL_ERR %b, expected %0d and %b",
                           offset, TRIM, CAL_ERR, wanted_code, wanted_error));
        check_near("EN to MUTE rise", mute_rise - en_rise, 100.0, 300.0);
        check_near("MUTE rise to WAKE fall", wake_fall - mute_rise, 4399.0, 4401.0);
        check_near("WAKE fall to MUTE fall", mute_fall - wake_fall, 5999.0, 6001.0);
        check_near("MUTE fall to READY", ready_rise - mute_fall, 999.0, 1001.0);
        check_near("EN to READY", ready_rise - en_rise, 11500.0, 11700.0);
        if (mute_changes != 2 || wake_changes != 1 || ready_changes != 1)
            fail($sformatf("MUTE, WAKE and READY changed %0d, %0d and %0d times",
                           mute_changes, wake_changes, ready_changes));
        $display("offset %7.3f mV: code %2d, CAL_ERR %b, READY %0.1f ns after EN",
                 offset, TRIM, CAL_ERR, ready_rise - en_rise);
    endtask

    // TESTS

    real offsets [] = '{1.23, -2.07, 0.0, 0.06, -0.04, 3.1, -3.0, 3.2, -3.2, 5.0, -5.0};

    initial begin
        EN = 1'bx;
        offset_mv = 0.0;
        #1 EN = 1'b0;

        // Reset test from power-up with the clock running
        #200;
        check_reset_state("after power-up");

        foreach (offsets[i])
            calibrate(offsets[i], expected_code(offsets[i]),
                      expected_code(offsets[i]) == 0 || expected_code(offsets[i]) == 63, 13.0 * i);

        // Two wrong votes of five, and noise outside the voting clocks
        disturb_pattern = 8'b1010_0111;
        calibrate(1.23, expected_code(1.23), 1'b0, 50.0);

        // Three wrong votes turn every decision over
        disturb_pattern = 8'b0001_1100;
        calibrate(1.23, 63, 1'b1, 50.0);
        disturb_pattern = '0;

        // Power-down in the middle of the search
        offset_mv = -1.0;
        EN = 1'b0;
        #1000 EN = 1'b1;
        #7000 EN = 1'b0;
        #1 check_reset_state("EN falling during the search");
        calibrate(-1.0, expected_code(-1.0), 1'b0, 0.0);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
