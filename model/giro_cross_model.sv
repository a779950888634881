// Real-number model of the giro-cross timing channel, with parameters read from a per-corner file.
`timescale 1ns / 1ps

module giro_cross_model #(
    parameter int SEED = 1                 // seed of the comparator noise
) (
    input  logic       EN,
    input  logic       WAKE,
    input  logic       MUTE,
    input  logic [5:0] TRIM,
    input  logic       ARM,
    input  logic       STOP,
    input  logic       HIT,                // an event's charge arrives at the rising edge
    input  real        CHARGE_FC,          // negative for the APD's electrons
    input  real        OFFSET_MV,          // added to the fitted offset v_os
    input  logic       NOISY,              // comparator noise of sigma_c at each decision
    output logic       COMP,
    output logic       ZC,
    output real        TAC_OUT
);

    // FIXED TERMS

    localparam real REFERENCE_FC = 15.0;
    localparam real DRAW_NS      = 20.0;    // one noise draw per decision, five per logic sample
    localparam real TAIL_NS      = 1000.0;  // COMP held high after the crossing while FAST's second lobe lasts
    localparam int  QUIET_POINTS = 5;

    // PARAMETERS

    real v_os_mv;          // offset referred to FAST, mid-code, MUTE low
    real lsb_mv;           // trim step referred to FAST
    real sigma_c_mv;       // comparator input noise per decision
    real t_x0_ns;          // FAST's own crossing at 15 fC, from the charge
    real w_x_ns;           // its change per e-fold of charge
    real k_s_mv_ns_fc;     // FAST's slope at the crossing per fC
    real d_0_ns;           // comparator delay from FAST crossing the threshold to COMP
    real d_1_mv;           // its part inverse to the slope
    real t_fall0_ns;       // COMP falls in the first lobe, at 15 fC
    real w_fall_ns;        // its change per e-fold of charge
    real quiet_1_us, quiet_2_us, quiet_3_us, quiet_4_us, quiet_5_us;  // time since MUTE fell
    real quiet_1_mv, quiet_2_mv, quiet_3_mv, quiet_4_mv, quiet_5_mv;  // FAST's quiet level there
    real tac_v0_v;
    real tac_gain_v_ns;
    real tac_c2_v_ns2;

    localparam int PARAMETER_COUNT = 23;

    // PARAMETER FILE

    function automatic bit is_number(string text);
        int  position = 0;
        int  digits   = 0;
        byte letter;
        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            digits = 0;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
            if (digits == 0) return 0;
        end
        return position == text.len();
    endfunction

    string parameter_names [PARAMETER_COUNT] = '{
        "v_os_mv", "lsb_mv", "sigma_c_mv", "t_x0_ns",
        "w_x_ns", "k_s_mv_ns_fc", "d_0_ns", "d_1_mv",
        "t_fall0_ns", "w_fall_ns", "quiet_1_us", "quiet_2_us",
        "quiet_3_us", "quiet_4_us", "quiet_5_us", "quiet_1_mv",
        "quiet_2_mv", "quiet_3_mv", "quiet_4_mv", "quiet_5_mv",
        "tac_v0_v", "tac_gain_v_ns", "tac_c2_v_ns2"
    };

    function automatic int slot(string name);
        for (int index = 0; index < PARAMETER_COUNT; index++)
            if (parameter_names[index] == name) return index;
        return -1;
    endfunction

    task automatic store(int index, real value);
        case (index)
            0:  v_os_mv       = value;
            1:  lsb_mv        = value;
            2:  sigma_c_mv    = value;
            3:  t_x0_ns       = value;
            4:  w_x_ns        = value;
            5:  k_s_mv_ns_fc  = value;
            6:  d_0_ns        = value;
            7:  d_1_mv        = value;
            8:  t_fall0_ns    = value;
            9:  w_fall_ns     = value;
            10: quiet_1_us    = value;
            11: quiet_2_us    = value;
            12: quiet_3_us    = value;
            13: quiet_4_us    = value;
            14: quiet_5_us    = value;
            15: quiet_1_mv    = value;
            16: quiet_2_mv    = value;
            17: quiet_3_mv    = value;
            18: quiet_4_mv    = value;
            19: quiet_5_mv    = value;
            20: tac_v0_v      = value;
            21: tac_gain_v_ns = value;
            22: tac_c2_v_ns2  = value;
            default: ;
        endcase
    endtask

    bit loaded = 0;

    initial begin : read_parameters
        string path, line, name, value, extra;
        bit    seen [PARAMETER_COUNT];
        int    file, words, index, number;

        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "giro_cross_model: no parameter file, give +model_parameters=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "giro_cross_model: cannot open parameter file %s", path);

        number = 0;
        while ($fgets(line, file)) begin
            number++;
            name = "";
            words = $sscanf(line, "%s %s %s", name, value, extra);
            if (words <= 0 || name.len() == 0 || name[0] == "#") continue;
            if (words != 2)
                $fatal(1, "giro_cross_model: %s:%0d is not a line of name and value", path, number);
            index = slot(name);
            if (index < 0)
                $fatal(1, "giro_cross_model: %s:%0d: unknown parameter %s", path, number, name);
            if (seen[index])
                $fatal(1, "giro_cross_model: %s:%0d: %s given twice", path, number, name);
            if (!is_number(value))
                $fatal(1, "giro_cross_model: %s:%0d: %s is not a number: %s", path, number, name, value);
            seen[index] = 1;
            store(index, value.atoreal());
        end
        $fclose(file);

        foreach (seen[index])
            if (!seen[index])
                $fatal(1, "giro_cross_model: %s lacks %s", path, parameter_names[index]);
        if (!(lsb_mv > 0.0) || !(k_s_mv_ns_fc > 0.0) || sigma_c_mv < 0.0)
            $fatal(1, "giro_cross_model: %s needs a positive lsb_mv and k_s_mv_ns_fc and a sigma_c_mv of at least 0", path);
        loaded = 1;
    end

    // COMPARATOR NOISE

    int  noise_seed = SEED;
    real noise_mv   = 0.0;
    bit  tick       = 0;

    always begin
        #(DRAW_NS);
        noise_mv = NOISY === 1'b1 ? sigma_c_mv * $dist_normal(noise_seed, 0, 1000000) / 1.0e6 : 0.0;
        tick = !tick;
    end

    // THRESHOLD

    real threshold_mv;

    always @* begin
        threshold_mv = v_os_mv + OFFSET_MV + lsb_mv * (real'(TRIM) - 32.0);
        if (MUTE === 1'b1) threshold_mv -= lsb_mv / 2.0;
    end

    // QUIET LEVEL

    // FAST's level at rest, interpolated in the time since MUTE last fell,
    // which READY follows by a fixed count of clocks.
    realtime mute_fell = -1.0;

    always @(negedge MUTE) mute_fell = $realtime;

    always @(negedge EN) mute_fell = -1.0;

    function automatic real between(real time_us, real x0, real y0, real x1, real y1);
        if (time_us <= x0) return y0;
        if (x1 <= x0) return y1;
        return y0 + (y1 - y0) * (time_us - x0) / (x1 - x0);
    endfunction

    function automatic real quiet_mv(realtime now);
        real since_us;
        since_us = mute_fell < 0.0 ? 0.0 : (now - mute_fell) / 1000.0;
        if (since_us <= quiet_1_us) return quiet_1_mv;
        if (since_us <= quiet_2_us) return between(since_us, quiet_1_us, quiet_1_mv, quiet_2_us, quiet_2_mv);
        if (since_us <= quiet_3_us) return between(since_us, quiet_2_us, quiet_2_mv, quiet_3_us, quiet_3_mv);
        if (since_us <= quiet_4_us) return between(since_us, quiet_3_us, quiet_3_mv, quiet_4_us, quiet_4_mv);
        if (since_us <= quiet_5_us) return between(since_us, quiet_4_us, quiet_4_mv, quiet_5_us, quiet_5_mv);
        return quiet_5_mv;
    endfunction

    // EVENT TIMING

    real crossing_ns;      // model's terms of the last event, read by benches
    real slope_mv_ns;
    real quiet_event_mv;
    real delay_ns;
    real fall_ns;
    real comp_rise_ns;
    bit  in_lobe  = 0;     // FAST below the threshold in its first lobe
    bit  in_tail  = 0;     // FAST above it after the crossing
    int  event_id = 0;

    always @(posedge HIT)
        if (EN === 1'b1 && loaded) begin : event_timing
            real charge, decade, margin_mv;
            int  own_id;
            charge = CHARGE_FC < 0.0 ? -CHARGE_FC : CHARGE_FC;
            if (!(charge > 0.0))
                $fatal(1, "giro_cross_model: an event needs a charge, got %g fC", CHARGE_FC);
            decade = $ln(charge / REFERENCE_FC);

            crossing_ns    = t_x0_ns + w_x_ns * decade;
            slope_mv_ns    = k_s_mv_ns_fc * charge;
            quiet_event_mv = quiet_mv($realtime);
            delay_ns       = d_0_ns + d_1_mv / slope_mv_ns;
            fall_ns        = t_fall0_ns + w_fall_ns * decade;
            margin_mv      = threshold_mv + noise_mv - quiet_event_mv;
            comp_rise_ns   = crossing_ns + margin_mv / slope_mv_ns + delay_ns;

            event_id++;
            own_id = event_id;
            fork
                begin
                    #(fall_ns);
                    if (own_id == event_id) in_lobe = 1;
                end
                begin
                    #(comp_rise_ns);
                    if (own_id == event_id) begin
                        in_lobe = 0;
                        in_tail = 1;
                    end
                    #(TAIL_NS);
                    if (own_id == event_id) in_tail = 0;
                end
            join_none
        end

    always @(negedge EN) begin
        event_id++;
        in_lobe = 0;
        in_tail = 0;
    end

    // COMP AND ZC

    // With MUTE high FAST is held at VREF_F, so COMP only tells the sign of
    // the threshold. The logic keeps a bit while COMP is high. The tick
    // re-evaluates the rest rule as the quiet level moves.
    always @(EN or MUTE or ARM or threshold_mv or noise_mv or in_lobe or in_tail or loaded or tick) begin
        if (EN !== 1'b1 || !loaded)
            COMP = 1'b0;
        else if (MUTE === 1'b1)
            COMP = threshold_mv + noise_mv < 0.0;
        else if (in_lobe)
            COMP = 1'b0;
        else if (in_tail)
            COMP = 1'b1;
        else
            COMP = threshold_mv + noise_mv < quiet_mv($realtime);
        ZC = ARM === 1'b1 && COMP;
    end

    // TAC

    realtime zc_time;
    bit      started = 0;
    bit      stopped = 0;
    real     interval_ns;

    always @(posedge ZC)
        if (ARM === 1'b1 && EN === 1'b1 && !started) begin
            started = 1;
            zc_time = $realtime;
        end

    always @(posedge STOP)
        if (started && !stopped) begin
            stopped     = 1;
            interval_ns = $realtime - zc_time;
            TAC_OUT     = tac_v0_v + tac_gain_v_ns * interval_ns + tac_c2_v_ns2 * interval_ns * interval_ns;
        end

    always @(ARM or EN)
        if (ARM !== 1'b1 || EN !== 1'b1) begin
            started = 0;
            stopped = 0;
            TAC_OUT = 0.0;
        end

    initial TAC_OUT = 0.0;

endmodule
