// Reads a parameter file into the channel model and times one event against the model's equation.
`timescale 1ns / 1ps

module model_reader_tb;

    logic       EN = 1'b0;
    logic       WAKE = 1'b0;
    logic       MUTE = 1'b0;
    logic [5:0] TRIM = 6'd32;
    logic       ARM = 1'b0;
    logic       STOP = 1'b0;
    logic       HIT = 1'b0;
    logic       NOISY = 1'b0;
    real        CHARGE_FC = -15.0;
    real        OFFSET_MV = 0.0;
    logic       COMP, ZC;
    real        TAC_OUT;

    giro_cross_model dut (.*);

    realtime hit_time, rise_time;
    real     slope;

    initial begin
        wait (dut.loaded);
        $display("v_os_mv = %.6f", dut.v_os_mv);
        $display("lsb_mv = %.6f", dut.lsb_mv);
        $display("sigma_c_mv = %.6f", dut.sigma_c_mv);

        // One event with MUTE never raised, so the quiet level is its first point.
        #100 EN = 1'b1;
        #900 ARM = 1'b1;
        hit_time = $realtime;
        HIT = 1'b1;
        #1 HIT = 1'b0;
        @(posedge ZC) rise_time = $realtime;
        slope = dut.k_s_mv_ns_fc * 15.0;
        $display("zc_ns = %.4f", rise_time - hit_time);
        $display("expected_ns = %.4f", dut.t_x0_ns + (dut.v_os_mv - dut.quiet_1_mv) / slope + dut.d_0_ns + dut.d_1_mv / slope);
        $finish;
    end

endmodule
