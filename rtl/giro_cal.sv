// Wake-up sequencer and successive-approximation trim of the zero-cross comparator.
`timescale 1ns / 1ps

module giro_cal (
    input  logic       CLK,      // 10 MHz calibration clock
    input  logic       EN,       // asynchronous reset while low
    input  logic       COMP,
    output logic       WAKE,
    output logic       MUTE,
    output logic [5:0] TRIM,
    output logic       CAL_ERR,
    output logic       READY
);

    // PHASES

    localparam int BIAS_CLOCKS     = 44;
    localparam int FEEDBACK_CLOCKS = 12;
    localparam int SEARCH_CLOCKS   = 48;  // 6 bits of 8 clocks
    localparam int UNMUTE_CLOCKS   = 10;

    // Gray sequence, so that each decoded output changes on one flop only
    // and cannot glitch.
    typedef enum logic [2:0] {
        RESET_SYNC      = 3'b000,
        BIAS_SETTLE     = 3'b001,
        FEEDBACK_SETTLE = 3'b011,
        SEARCH          = 3'b010,
        UNMUTE_SETTLE   = 3'b110,
        CALIBRATED      = 3'b111
    } phase_t;

    // CLOCK GATE

    // The AND ahead of the latch-based gate keeps the gate's own clock
    // inverters still while EN is low, which is most of the power-down
    // current with CLK running. A short pulse from it at the rise of EN can
    // only reach the synchronizer, because every other flop is still in reset.
    logic clock_enabled;
    logic clock;

    sg13g2_and2_1 clock_stop (
        .X (clock_enabled),
        .A (EN),
        .B (CLK)
    );

    sg13g2_lgcp_1 clock_gate (
        .GCLK (clock),
        .CLK  (clock_enabled),
        .GATE (EN)
    );

    // RESET SYNCHRONIZER

    logic [1:0] enable_sync;
    logic       reset_n;

    always_ff @(posedge clock or negedge EN)
        if (!EN) enable_sync <= 2'b00;
        else     enable_sync <= {enable_sync[0], 1'b1};

    assign reset_n = enable_sync[1];

    // SEQUENCER

    (* fsm_encoding = "none" *) phase_t phase;  // Gray code kept through synthesis
    logic [5:0] count;
    logic       comp_sample;
    logic [1:0] votes;      // COMP high so far in the bit, saturating at 3
    logic [2:0] bit_index;
    logic       decision;
    logic [5:0] trim_next;

    assign bit_index = 3'd5 - count[5:3];
    assign decision  = votes[1] & (votes[0] | comp_sample);

    always_comb begin
        trim_next = TRIM;
        trim_next[bit_index] = decision;
        if (bit_index != 0)
            trim_next[bit_index - 1] = 1'b1;
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) comp_sample <= 1'b0;
        else          comp_sample <= COMP;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            phase <= RESET_SYNC;
            count <= '0;
            votes <= '0;
            TRIM  <= 6'd32;
        end else begin
            if (phase != CALIBRATED)
                count <= count + 1'b1;

            case (phase)
                RESET_SYNC: begin
                    phase <= BIAS_SETTLE;
                    count <= '0;
                end

                BIAS_SETTLE:
                    if (count == BIAS_CLOCKS - 1) begin
                        phase <= FEEDBACK_SETTLE;
                        count <= '0;
                    end

                FEEDBACK_SETTLE:
                    if (count == FEEDBACK_CLOCKS - 1) begin
                        phase <= SEARCH;
                        count <= '0;
                    end

                // A trial code is applied on edge 0 of its bit. COMP is
                // captured on edges 3 to 7 and the code is decided on edge 8,
                // so the five votes are COMP over clocks 4 to 8 and the last
                // capture has a whole clock to resolve.
                SEARCH: begin
                    if (count[2:0] >= 3'd3 && count[2:0] <= 3'd6)
                        votes <= (votes == 2'd3) ? votes : votes + comp_sample;
                    else
                        votes <= '0;

                    if (count[2:0] == 3'd7) begin
                        TRIM <= trim_next;
                        if (count == SEARCH_CLOCKS - 1) begin
                            phase <= UNMUTE_SETTLE;
                            count <= '0;
                        end
                    end
                end

                UNMUTE_SETTLE:
                    if (count == UNMUTE_CLOCKS - 1)
                        phase <= CALIBRATED;

                default: ;
            endcase
        end

    // OUTPUTS

    assign WAKE    = !phase[1];
    assign MUTE    = !phase[2] && (phase[1] || phase[0]);
    assign READY   = phase[2] && phase[0];
    assign CAL_ERR = READY && (TRIM == '0 || TRIM == '1);

    // UNKNOWN INPUT CHECK

    // Icarus 13 returns 1 from $isunknown of any concatenation, so the
    // reduction XOR is tested instead.
`ifndef SYNTHESIS
    always @(CLK or EN or COMP)
        if ((^{CLK, EN, COMP}) === 1'bx)
            $display("ERROR: giro_cal input unknown at %0t ps: CLK=%b EN=%b COMP=%b",
                     $time, CLK, EN, COMP);
`endif

endmodule
