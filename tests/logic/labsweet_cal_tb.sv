// =============================================================================
// labsweet_cal_tb.sv    Self-checking sequencer testbench
// =============================================================================

`timescale 1ns / 1ps

module labsweet_cal_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real PERIOD       = 20.0;
    localparam int  CAL_CYCLES   = 126;
    localparam int  AZ_END       = 14;      // ladder_az falls
    localparam int  SEARCH_FIRST = 16;      // first cycle of the first bit
    localparam int  WATCH_CYCLES = 150;
    localparam int  QUIET_CYCLES = 200;
    localparam int  WATCHDOG     = 40000;
    localparam int  REPORT_LIMIT = 20;

    // control word {ladder_amp, ladder_dir, rst_p, samp_c, rst_n, samp_2c, latch}
    localparam logic [6:0] IDLE   = 7'b0010100;
    localparam logic [6:0] SETTLE = 7'b1010100;

    localparam logic [17:0] RESET_STATE = {2'b11, 1'b0, 6'd32, 2'b00, IDLE};

    // -------------------------------------------------------------------------
    // Design under test
    // -------------------------------------------------------------------------

    logic       clk;
    logic       enable;
    logic       cal_start;
    logic       decision;
    logic [5:0] code;
    logic       cal_done;
    logic       trial;
    logic       sensor_en;
    logic       ladder_amp;
    logic       ladder_dir;
    logic       rst_p;
    logic       samp_c;
    logic       rst_n;
    logic       samp_2c;
    logic       latch;
    logic       sense_az;
    logic       ladder_az;

    labsweet_cal dut (
        .clk        (clk),
        .enable     (enable),
        .cal_start  (cal_start),
        .decision   (decision),
        .code       (code),
        .cal_done   (cal_done),
        .trial      (trial),
        .sensor_en  (sensor_en),
        .ladder_amp (ladder_amp),
        .ladder_dir (ladder_dir),
        .rst_p      (rst_p),
        .samp_c     (samp_c),
        .rst_n      (rst_n),
        .samp_2c    (samp_2c),
        .latch      (latch),
        .sense_az   (sense_az),
        .ladder_az  (ladder_az)
    );

    sensor_model sensor (
        .sensor_en  (sensor_en),
        .code       (code),
        .trial      (trial),
        .ladder_amp (ladder_amp),
        .ladder_dir (ladder_dir),
        .rst_p      (rst_p),
        .samp_c     (samp_c),
        .rst_n      (rst_n),
        .samp_2c    (samp_2c),
        .latch      (latch),
        .sense_az   (sense_az),
        .ladder_az  (ladder_az),
        .decision   (decision)
    );

    wire [17:0] observed = {ladder_az, sense_az, cal_done, code, trial, sensor_en,
                            ladder_amp, ladder_dir, rst_p, samp_c, rst_n, samp_2c, latch};

    // -------------------------------------------------------------------------
    // Clock and bookkeeping
    // -------------------------------------------------------------------------

    int clock_count = 0;
    int checks      = 0;
    int failures    = 0;
    int seed        = 1;

    initial clk = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    always @(posedge clk) clock_count <= clock_count + 1;

    initial begin
        repeat (WATCHDOG) @(posedge clk);
        failures = failures + 1;
        $display("watchdog expired after %0d cycles", WATCHDOG);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------

    function automatic logic [6:0] bit_controls(input int phase);
        logic [6:0] controls;
        controls[6] = phase < 8;
        controls[5] = (phase >= 4 && phase < 8) || phase >= 12;
        controls[4] = phase < 4;
        controls[3] = phase < 8;
        controls[2] = phase < 12;
        controls[1] = phase >= 8 && phase < 16;
        controls[0] = phase == 16;
        return controls;
    endfunction

    function automatic logic [5:0] partial_result(input real crossing, input int bits_done);
        logic [5:0] result;
        logic [5:0] candidate;
        result = 6'd0;
        for (int position = 5; position > 5 - bits_done; position--) begin
            candidate = result | (6'd1 << position);
            if ($itor(candidate) - 0.5 < crossing)
                result = candidate;
        end
        return result;
    endfunction

    // cycle 0 holds the cal_start edge, sensor_en rises in cycle 3, ladder_az falls in cycle AZ_END
    function automatic logic [17:0] expected_outputs(input int cycle, input real crossing,
                                                    input logic [5:0] code_before,
                                                    input logic done_before);
        int         step;
        int         position;
        logic [5:0] result;
        if (cycle < 3)
            return {2'b11, done_before, code_before, 2'b00, IDLE};
        if (cycle < SEARCH_FIRST)
            return {cycle < AZ_END, 1'b1, 1'b0, 6'd32, 2'b11, SETTLE};
        if (cycle < SEARCH_FIRST + 6 * 18) begin
            step     = cycle - SEARCH_FIRST;
            position = 5 - step / 18;
            result   = partial_result(crossing, step / 18);
            return {1'b0, step % 18 < 2, 1'b0, result | (6'd1 << position), 2'b11,
                    bit_controls(step % 18)};
        end
        result = partial_result(crossing, 6);
        return {2'b11, cycle >= CAL_CYCLES, result, 2'b00, IDLE};
    endfunction

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic compare(input logic [17:0] expected, input string name, input int cycle);
        checks = checks + 1;
        if (observed !== expected) begin
            failures = failures + 1;
            if (failures <= REPORT_LIMIT)
                $display("FAIL %s cycle %0d at %0t: outputs %b, expected %b",
                         name, cycle, $time, observed, expected);
        end
    endtask

    task automatic check(input logic condition, input string message);
        checks = checks + 1;
        if (condition !== 1'b1) begin
            failures = failures + 1;
            if (failures <= REPORT_LIMIT)
                $display("FAIL %s at %0t", message, $time);
        end
    endtask

    // point within a cycle clear of both clock edges
    function automatic real edge_offset();
        return 2.0 + $itor({$random(seed)} % 16);
    endfunction

    task automatic expect_quiet(input int cycles, input string name);
        for (int cycle = 1; cycle <= cycles; cycle++) begin
            @(posedge clk);
            #1;
            compare(RESET_STATE, name, cycle);
        end
    endtask

    task automatic calibrate(input real crossing, input int expected_code,
                             input int extra_pulse, input string name);
        logic [5:0] code_before;
        logic       done_before;
        int         start_count;
        int         width;
        int         done_cycle;

        sensor.set_crossing(crossing);
        width      = 2 + {$random(seed)} % 5;
        done_cycle = -1;

        @(posedge clk);
        #(edge_offset());
        code_before = code;
        done_before = cal_done;
        cal_start   = 1'b1;
        start_count = clock_count;
        compare(expected_outputs(0, crossing, code_before, done_before), name, 0);

        for (int cycle = 1; cycle <= WATCH_CYCLES; cycle++) begin
            @(posedge clk);
            #1;
            check(clock_count - start_count == cycle, {name, ": cycle bookkeeping"});
            compare(expected_outputs(cycle, crossing, code_before, done_before), name, cycle);
            if (cycle >= 3 && cal_done === 1'b1 && done_cycle < 0)
                done_cycle = cycle;
            if (cycle == width)
                cal_start = 1'b0;
            if (cycle == extra_pulse)
                cal_start = 1'b1;
            if (cycle == extra_pulse + 3)
                cal_start = 1'b0;
        end

        check(done_cycle == CAL_CYCLES, {name, ": cal_done cycle"});
        check(code == expected_code, {name, ": final code"});
        $display("%-24s crossing %6.2f  code %2d (expected %2d)  cycles %0d",
                 name, crossing, code, expected_code, done_cycle);
    endtask

    task automatic abort_calibration(input real crossing, input int abort_cycle,
                                     input string name);
        @(posedge clk);
        #(edge_offset());
        sensor.set_crossing(crossing);
        cal_start = 1'b1;

        for (int cycle = 1; cycle <= abort_cycle; cycle++) begin
            @(posedge clk);
            if (cycle == 4)
                cal_start = 1'b0;
        end

        #(edge_offset());
        check(sensor_en === 1'b1 && trial === 1'b1, {name, ": running before abort"});
        enable = 1'b0;
        #1;
        compare(RESET_STATE, name, abort_cycle);
        expect_quiet(10, name);
        #(edge_offset());
        enable = 1'b1;
        expect_quiet(20, name);
        $display("%-24s enable fell in cycle %0d, outputs back to reset state", name, abort_cycle);
    endtask

    // Release enable at offset ns from a rising clk edge (negative is before
    // it). The reset must reach the sequencer two edges later, or one edge
    // later when the release coincides with an edge and that edge takes it.
    task automatic release_enable(input real offset, input string name);
        int edges;

        #(edge_offset());
        enable = 1'b0;
        #1;
        compare(RESET_STATE, name, 0);
        repeat (3) @(posedge clk);

        if (offset < 0.0) begin
            #(PERIOD + offset);
        end else begin
            @(posedge clk);
            if (offset > 0.0)
                #(offset);
        end
        enable = 1'b1;

        edges = 0;
        while (dut.enable_sync !== 1'b1 && edges < 4) begin
            @(posedge clk);
            #1;
            edges = edges + 1;
            compare(RESET_STATE, name, edges);
        end
        if (offset == 0.0)
            check(edges == 1 || edges == 2, {name, ": reset released one or two edges after enable"});
        else
            check(edges == 2, {name, ": reset released two edges after enable"});

        expect_quiet(10, name);
        $display("%-24s enable released %7.3f ns from a clk edge, reset left after %0d edges",
                 name, offset, edges);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    real crossings [0:21] = '{ 0.6,  7.6,  8.4, 31.6, 32.4, 54.6, 62.4, -0.4,
                               0.4,  1.4, 15.6, 16.4, 23.6, 40.4, 47.6, 48.4,
                              62.6, 63.4, 63.6, 70.0, -3.0, 11.6};
    int  rounded   [0:21] = '{    1,    8,    8,   32,   32,   55,   62,    0,
                                  0,    1,   16,   16,   24,   40,   48,   48,
                                 63,   63,   63,   63,    0,   12};

    real release_offsets [0:9] = '{-10.0, -0.003, -0.001, 0.0, 0.001, 0.003, 5.0, 9.998, 10.002, 15.0};
    real release_crossings [0:9] = '{ 9.6, 44.4, 27.6, 36.4, 5.4, 60.6, 18.4, 33.6, 2.6, 49.4};
    int  release_rounded   [0:9] = '{   10,   44,   28,   36,   5,   61,   18,   34,   3,   49};

    logic [5:0] first_code;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        enable    = 1'b0;
        cal_start = 1'b0;

        // reset state
        repeat (5) @(posedge clk);
        #1;
        compare(RESET_STATE, "reset", 0);
        #(edge_offset());
        enable = 1'b1;
        expect_quiet(10, "after reset");

        // rounding over the range
        for (int index = 0; index < 22; index++)
            calibrate(crossings[index], rounded[index], -1, "rounding");

        // repeated calibration
        calibrate(20.6, 21, -1, "repeat first");
        first_code = code;
        calibrate(20.6, 21, -1, "repeat second");
        check(code == first_code, "repeat: same code twice");

        // cal_start edges while running
        calibrate(37.4, 37, 40,  "pulse in cycle 40");
        calibrate(12.6, 13, 110, "pulse in cycle 110");
        calibrate(45.4, 45, 114, "pulse in cycle 114");

        // cal_start held high through reset
        #(edge_offset());
        enable    = 1'b0;
        cal_start = 1'b1;
        repeat (5) @(posedge clk);
        #(edge_offset());
        enable = 1'b1;
        expect_quiet(QUIET_CYCLES, "held through reset");
        cal_start = 1'b0;
        repeat (3) @(posedge clk);
        calibrate(25.4, 25, -1, "after held level");

        // cal_start rising with enable
        #(edge_offset());
        enable    = 1'b0;
        cal_start = 1'b0;
        repeat (5) @(posedge clk);
        #(edge_offset());
        enable    = 1'b1;
        cal_start = 1'b1;
        expect_quiet(QUIET_CYCLES, "rising with enable");
        cal_start = 1'b0;
        repeat (3) @(posedge clk);
        calibrate(50.6, 51, -1, "after joint rise");

        // pulse while enable is low
        #(edge_offset());
        enable = 1'b0;
        repeat (3) @(posedge clk);
        #(edge_offset());
        cal_start = 1'b1;
        repeat (3) @(posedge clk);
        #(edge_offset());
        cal_start = 1'b0;
        repeat (3) @(posedge clk);
        #(edge_offset());
        enable = 1'b1;
        expect_quiet(QUIET_CYCLES, "pulse in reset");
        calibrate(3.6, 4, -1, "after pulse in reset");

        // enable falling mid-calibration
        abort_calibration(29.6, 60, "abort in bit 3");
        calibrate(58.4, 58, -1, "after abort");

        // enable falling after cal_done
        #(edge_offset());
        check(cal_done === 1'b1 && code == 6'd58, "code held after cal_done");
        enable = 1'b0;
        #1;
        compare(RESET_STATE, "enable low after cal_done", 0);
        repeat (2) @(posedge clk);
        #(edge_offset());
        enable = 1'b1;
        expect_quiet(10, "enable low after cal_done");

        // enable released at phases of the clock, each after a finished calibration
        calibrate(42.6, 43, -1, "before release");
        for (int index = 0; index < 10; index++) begin
            check(cal_done === 1'b1, "release: cal_done high before enable falls");
            release_enable(release_offsets[index], "release at clock phase");
            calibrate(release_crossings[index], release_rounded[index], -1, "after release");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
