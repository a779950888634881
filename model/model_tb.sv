// Calibration logic around the channel model: wake-up and trim, then a list of events or of calibrations.
`timescale 1ns / 1ps

module model_tb;

    // BENCH TIMING
    // The typical bench's stimulus, taken at the middle of each edge.

    localparam real ENABLE_NS    = 501.0;
    localparam real CLOCK_NS     = 100.0;
    localparam real CLOCK_RISE   = 51.0;
    localparam real FIRST_NS     = 12500.0;  // first charge
    localparam real GAP_NS       = 4000.0;
    localparam real ARM_OPEN_NS  = 61.0;
    localparam real ARM_CLOSE_NS = 601.0;
    localparam real STOP_NS      = 98.25;    // first STOP edge after the charge
    localparam real STOP_PERIOD  = 40.0;
    localparam int  STOP_EDGES   = 20;
    localparam real READY_NS     = 20000.0;  // longest wait for READY in a calibration

    logic       CLK = 1'b0;
    logic       EN;
    logic       COMP, ZC;
    logic       WAKE, MUTE, CAL_ERR, READY;
    logic [5:0] TRIM;
    logic       ARM = 1'b0;
    logic       STOP = 1'b0;
    logic       HIT = 1'b0;
    logic       NOISY = 1'b0;
    real        CHARGE_FC = 0.0;
    real        OFFSET_MV = 0.0;
    real        TAC_OUT;

    giro_cal logic_under_test (.CLK, .EN, .COMP, .WAKE, .MUTE, .TRIM, .CAL_ERR, .READY);

    giro_cross_model #(.SEED(7)) dut (.*);

    // CLOCK

    // EN falls from unknown at time zero, which resets the logic.
    initial EN = 1'b0;

    initial begin
        #(CLOCK_RISE);
        forever begin
            CLK = 1'b1;
            #(CLOCK_NS / 2);
            CLK = 1'b0;
            #(CLOCK_NS / 2);
        end
    end

    // EVENTS

    realtime hit_time, zc_time;
    bit      zc_seen;
    realtime wake_fell, mute_rose, mute_fell;

    always @(negedge WAKE) wake_fell = $realtime;
    always @(posedge MUTE) mute_rose = $realtime;
    always @(negedge MUTE) mute_fell = $realtime;

    always @(posedge ZC)
        if (!zc_seen) begin
            zc_seen = 1;
            zc_time = $realtime;
        end

    task automatic run_event(real at_ns, real charge_fc, real stop_phase_ns);
        #(at_ns - $realtime);
        CHARGE_FC = charge_fc;
        zc_seen   = 0;
        hit_time  = $realtime;
        HIT = 1'b1;
        fork
            begin
                #(ARM_OPEN_NS);
                ARM = 1'b1;
                #(ARM_CLOSE_NS - ARM_OPEN_NS);
                ARM = 1'b0;
            end
            begin
                #(STOP_NS + stop_phase_ns);
                repeat (STOP_EDGES) begin
                    STOP = 1'b1;
                    #(STOP_PERIOD / 2);
                    STOP = 1'b0;
                    #(STOP_PERIOD / 2);
                end
            end
            begin
                #1;
                HIT = 1'b0;
            end
        join_any
        #(ARM_CLOSE_NS - 2.0);
        if (!zc_seen)
            $display("event charge_fc = %.4f no_zc", charge_fc);
        else
            $display("event charge_fc = %.4f stop_phase_ns = %.4f zc_ns = %.4f tac_v = %.6f interval_ns = %.4f crossing_ns = %.4f slope_mv_ns = %.5f quiet_mv = %.5f delay_ns = %.4f threshold_mv = %.5f code = %0d",
                     charge_fc, stop_phase_ns, zc_time - hit_time, TAC_OUT, dut.interval_ns, dut.crossing_ns,
                     dut.slope_mv_ns, dut.quiet_event_mv, dut.delay_ns, dut.threshold_mv, TRIM);
    endtask

    task automatic wake_up(real at_ns);
        #(at_ns - $realtime);
        EN = 1'b1;
        fork
            wait (READY === 1'b1);
            #(READY_NS);
        join_any
        disable fork;
        if (READY !== 1'b1)
            $fatal(1, "model_tb: READY never rose");
    endtask

    // RUN

    initial begin
        string events_path, mode;
        int    file, words, count, seed;
        real   charge_fc, stop_phase_ns, mean_mv, sigma_mv;

        wait (dut.loaded);
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_tb: give +mode=events or +mode=calibrations");

        if (mode == "events") begin
            if (!$value$plusargs("events=%s", events_path))
                $fatal(1, "model_tb: give +events=FILE of charge and STOP phase lines");
            file = $fopen(events_path, "r");
            if (file == 0)
                $fatal(1, "model_tb: cannot open %s", events_path);
            wake_up(ENABLE_NS);
            $display("calibrated ready_ns = %.4f wake_fall_ns = %.4f mute_rise_ns = %.4f mute_fall_ns = %.4f code = %0d cal_err = %0b threshold_mv = %.5f",
                     $realtime - ENABLE_NS, wake_fell, mute_rose, mute_fell, TRIM, CAL_ERR, dut.threshold_mv);
            count = 0;
            while (!$feof(file)) begin
                words = $fscanf(file, "%f %f\n", charge_fc, stop_phase_ns);
                if (words != 2)
                    $fatal(1, "model_tb: %s holds a line that is not a charge and a STOP phase", events_path);
                run_event(FIRST_NS + count * GAP_NS, charge_fc, stop_phase_ns);
                count++;
            end
            $display("events = %0d", count);

        end else if (mode == "calibrations") begin
            if (!$value$plusargs("count=%d", count) || !$value$plusargs("mean_mv=%f", mean_mv)
                || !$value$plusargs("sigma_mv=%f", sigma_mv) || !$value$plusargs("seed=%d", seed))
                $fatal(1, "model_tb: calibrations need +count, +mean_mv, +sigma_mv and +seed");
            NOISY = 1'b1;
            for (int run = 0; run < count; run++) begin
                // offset of this sample against the fitted one, drawn from the mismatch spread
                OFFSET_MV = mean_mv + sigma_mv * $dist_normal(seed, 0, 1000000) / 1.0e6 - dut.v_os_mv;
                wake_up($realtime + 1000.0);
                #(CLOCK_NS);
                $display("calibration offset_mv = %.5f code = %0d cal_err = %0b residual_mv = %.5f",
                         dut.v_os_mv + OFFSET_MV, TRIM, CAL_ERR, dut.threshold_mv);
                EN = 1'b0;
            end
        end else
            $fatal(1, "model_tb: unknown mode %s", mode);
        $finish;
    end

endmodule
