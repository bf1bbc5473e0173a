// =============================================================================
// labsweet_cal.sv    Rounded SAR calibration sequencer
// =============================================================================

module labsweet_cal (
    input  logic       clk,
    input  logic       enable,
    input  logic       cal_start,
    input  logic       decision,
    output logic [5:0] code,
    output logic       cal_done,
    output logic       trial,
    output logic       sensor_en,
    output logic       ladder_amp,
    output logic       ladder_dir,
    output logic       rst_p,
    output logic       samp_c,
    output logic       rst_n,
    output logic       samp_2c,
    output logic       latch,
    output logic       sense_az,
    output logic       ladder_az
);

    // -------------------------------------------------------------------------
    // Sequence constants
    // -------------------------------------------------------------------------

    // The cycle that holds the cal_start edge is cycle 0. The edge is seen two
    // cycles later, so the sequence proper begins in cycle 3 and cal_done rises
    // on the edge that begins cycle 126. The ladder sinks are auto-zeroed once
    // per calibration and released in cycle 14: the ladder drives' biases, which
    // start with sensor_en in cycle 3, take about 200 ns to settle, and a sink
    // sampled earlier left the ladders 12 % (main) and 88 % (auxiliary) out of
    // balance. Two cycles then settle the ladders before the first bit.
    localparam logic [5:0] CODE_RESET     = 6'd32;
    localparam logic [2:0] BIT_FIRST      = 3'd5;
    localparam logic [4:0] SETTLE_FIRST   = 5'd3;
    localparam logic [4:0] SETTLE_LAST    = 5'd15;
    localparam logic [4:0] LADDER_AZ_LAST = 5'd13;
    localparam logic [4:0] BIT_LAST       = 5'd17;
    localparam logic [4:0] CLOSE_LAST     = 5'd1;

    // control word {sense_az, ladder_amp, ladder_dir, rst_p, samp_c, rst_n, samp_2c, latch}
    localparam logic [7:0] CONTROL_IDLE   = 8'b1_0_0_1_0_1_0_0;
    localparam logic [7:0] CONTROL_SETTLE = 8'b1_1_0_1_0_1_0_0;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        SEARCH,
        CLOSE
    } stage_t;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    // enable low resets every flop at once, but its release reaches the rest
    // of the sequencer through two flops on clk, so that no flop leaves reset
    // within its recovery time of a clock edge. enable_sync rises at the
    // second rising clk edge after enable, and the sequencer first leaves
    // its reset state at the third.
    logic enable_meta;
    logic enable_sync;

    always_ff @(posedge clk or negedge enable) begin
        if (!enable) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    // -------------------------------------------------------------------------
    // cal_start synchroniser and edge detector
    // -------------------------------------------------------------------------

    logic start_meta;
    logic start_sync;
    logic start_last;
    logic start_edge;

    // The whole chain resets to 1, so a cal_start level that is already high
    // when the reset is released is not taken for a rising edge. cal_start
    // must stay high, and then low, for more than one clock period to be seen.
    always_ff @(posedge clk or negedge enable_sync) begin
        if (!enable_sync) begin
            start_meta <= 1'b1;
            start_sync <= 1'b1;
            start_last <= 1'b1;
        end else begin
            start_meta <= cal_start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end
    end

    assign start_edge = start_sync & ~start_last;

    // -------------------------------------------------------------------------
    // Sequence state
    // -------------------------------------------------------------------------

    stage_t     stage;
    stage_t     stage_next;
    logic [4:0] phase;
    logic [4:0] phase_next;
    logic [2:0] bit_index;
    logic [2:0] bit_next;
    logic [5:0] result;
    logic [5:0] result_next;

    always_comb begin
        stage_next  = stage;
        phase_next  = phase + 5'd1;
        bit_next    = bit_index;
        result_next = result;

        // Edges are only taken in IDLE. Because of the synchroniser, an edge
        // that reaches the pin in cycle 124 or 125 is not ignored but starts a
        // new calibration as soon as cal_done has risen.
        case (stage)
            IDLE: begin
                phase_next = phase;
                if (start_edge) begin
                    stage_next  = SETTLE;
                    phase_next  = SETTLE_FIRST;
                    bit_next    = BIT_FIRST;
                    result_next = 6'd0;
                end
            end

            SETTLE: begin
                if (phase == SETTLE_LAST) begin
                    stage_next = SEARCH;
                    phase_next = 5'd0;
                end
            end

            SEARCH: begin
                if (phase == BIT_LAST) begin
                    phase_next = 5'd0;
                    if (decision)
                        result_next = result | (6'd1 << bit_index);
                    if (bit_index == 3'd0)
                        stage_next = CLOSE;
                    else
                        bit_next = bit_index - 3'd1;
                end
            end

            CLOSE: begin
                if (phase == CLOSE_LAST) begin
                    stage_next = IDLE;
                    phase_next = 5'd0;
                end
            end

            default: begin
                stage_next = IDLE;
                phase_next = 5'd0;
            end
        endcase
    end

    always_ff @(posedge clk or negedge enable_sync) begin
        if (!enable_sync) begin
            stage     <= IDLE;
            phase     <= 5'd0;
            bit_index <= BIT_FIRST;
            result    <= 6'd0;
        end else begin
            stage     <= stage_next;
            phase     <= phase_next;
            bit_index <= bit_next;
            result    <= result_next;
        end
    end

    // -------------------------------------------------------------------------
    // Output decode
    // -------------------------------------------------------------------------

    logic [5:0] code_next;
    logic       cal_done_next;
    logic       trial_next;
    logic       sensor_en_next;
    logic       ladder_az_next;
    logic [7:0] control_next;
    logic [7:0] control_bit;

    // per-bit phases
    // The auto-zero switch opens two cycles before rst_p to give its charge
    // injection time to settle before the reset level is held.
    always_comb begin
        case (phase_next)
            5'd0, 5'd1:                 control_bit = 8'b1_1_0_1_1_1_0_0;
            5'd2, 5'd3:                 control_bit = 8'b0_1_0_1_1_1_0_0;
            5'd4, 5'd5, 5'd6, 5'd7:     control_bit = 8'b0_1_1_0_1_1_0_0;
            5'd8, 5'd9, 5'd10, 5'd11:   control_bit = 8'b0_0_0_0_0_1_1_0;
            5'd12, 5'd13, 5'd14, 5'd15: control_bit = 8'b0_0_1_0_0_0_1_0;
            5'd16:                      control_bit = 8'b0_0_1_0_0_0_0_1;
            default:                    control_bit = 8'b0_0_1_0_0_0_0_0;
        endcase
    end

    always_comb begin
        code_next      = code;
        cal_done_next  = 1'b0;
        trial_next     = 1'b0;
        sensor_en_next = 1'b0;
        ladder_az_next = 1'b1;
        control_next   = CONTROL_IDLE;

        case (stage_next)
            IDLE: begin
                cal_done_next = cal_done | (stage == CLOSE);
            end

            SETTLE: begin
                code_next      = result_next | (6'd1 << bit_next);
                trial_next     = 1'b1;
                sensor_en_next = 1'b1;
                ladder_az_next = phase_next <= LADDER_AZ_LAST;
                control_next   = CONTROL_SETTLE;
            end

            SEARCH: begin
                code_next      = result_next | (6'd1 << bit_next);
                trial_next     = 1'b1;
                sensor_en_next = 1'b1;
                ladder_az_next = 1'b0;
                control_next   = control_bit;
            end

            CLOSE: begin
                code_next = result_next;
            end

            default: ;
        endcase
    end

    // Every output leaves a flop, so the analog switches never see decode glitches.
    always_ff @(posedge clk or negedge enable_sync) begin
        if (!enable_sync) begin
            code      <= CODE_RESET;
            cal_done  <= 1'b0;
            trial     <= 1'b0;
            sensor_en <= 1'b0;
            ladder_az <= 1'b1;
            {sense_az, ladder_amp, ladder_dir, rst_p, samp_c, rst_n, samp_2c, latch} <= CONTROL_IDLE;
        end else begin
            code      <= code_next;
            cal_done  <= cal_done_next;
            trial     <= trial_next;
            sensor_en <= sensor_en_next;
            ladder_az <= ladder_az_next;
            {sense_az, ladder_amp, ladder_dir, rst_p, samp_c, rst_n, samp_2c, latch} <= control_next;
        end
    end

endmodule
