// -----------------------------------------------------------------------------
// selftest_tb.sv  self-checking testbench of the sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module selftest_tb;

    localparam realtime PERIOD      = 10.0;
    localparam int      PASS_CYCLES = 28;
    localparam int      RANDOM_RUNS = 8;
    localparam realtime TIME_LIMIT  = 100_000.0;

    logic       clk           = 1'b0;
    logic       clock_running = 1'b0;
    logic       rst_n         = 1'b0;
    logic       test          = 1'b0;
    logic [2:0] adcw          = 3'd0;
    logic [7:0] running_bands = 8'hff;
    logic       cmp;
    logic [6:0] therm;
    logic       so;

    string      case_name     = "";
    int         case_errors   = 0;
    int         failures      = 0;
    integer     seed          = 12345;

    selftest dut (
        .clk   (clk),
        .rst_n (rst_n),
        .test  (test),
        .cmp   (cmp),
        .adcw  (adcw),
        .therm (therm),
        .so    (so)
    );

    analog_model analog (
        .clk           (clk),
        .therm         (therm),
        .running_bands (running_bands),
        .cmp           (cmp)
    );

    // ------------------------------------------------------------------------
    // clock and watchdog
    // ------------------------------------------------------------------------

    // 100 MHz, rising edges at 5 ns + 10 ns n while running
    initial
        forever begin
            #(PERIOD / 2);
            if (clock_running)
                clk = ~clk;
        end

    // A case that hangs ends the run before the summary line, which the
    // bench script reads as a failed run.
    initial begin
        #(TIME_LIMIT);
        $display("timeout in case %s at %0.1f ns", case_name, $realtime);
        $finish;
    end

    // ------------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------------

    function automatic logic [6:0] thermometer(input int groups);
        return 7'((1 << groups) - 1);
    endfunction

    task automatic begin_case(input string name);
        case_name   = name;
        case_errors = 0;
        $display("case %s begin", name);
    endtask

    task automatic end_case;
        if (case_errors == 0) begin
            $display("case %s pass", case_name);
        end else begin
            $display("case %s miss (%0d errors)", case_name, case_errors);
            failures++;
        end
    endtask

    task automatic error(input string message);
        case_errors++;
        if (case_errors <= 10)
            $display("  error at %0.1f ns: %s", $realtime, message);
    endtask

    // every bit alone, so that one unknown bit is not hidden in a vector
    task automatic expect_outputs(input logic [6:0] therm_expected,
                                  input logic       so_expected,
                                  input string      where);
        for (int group = 0; group < 7; group++)
            if (therm[group] !== therm_expected[group])
                error($sformatf("%s: THERM[%0d] is %b, expected %b",
                                where, group, therm[group], therm_expected[group]));
        if (so !== so_expected)
            error($sformatf("%s: SO is %b, expected %b", where, so, so_expected));
    endtask

    // ------------------------------------------------------------------------
    // stimulus
    // ------------------------------------------------------------------------

    // TEST and RST_N change 3 ns before a rising edge, clear of its
    // recovery and removal windows.
    task automatic between_edges;
        @(negedge clk);
        #2;
    endtask

    task automatic start_clock;
        clock_running = 1'b1;
    endtask

    // CLK stops low
    task automatic stop_clock;
        @(negedge clk);
        clock_running = 1'b0;
    endtask

    task automatic idle_normal;
        test  = 1'b0;
        rst_n = 1'b1;
        #1;
    endtask

    // THERM and SO at 1 ns and 9 ns into each cycle of a pass. TEST is high
    // and the sequencer idle, so the next rising edge starts cycle 0.
    task automatic check_pass(input logic [7:0] bands_expected,
                              input int         cycles = PASS_CYCLES);
        logic [6:0] therm_expected;
        logic       so_expected;

        #1;
        expect_outputs(thermometer(adcw), 1'b0, "before the pass");

        for (int cycle = 0; cycle < cycles; cycle++) begin
            therm_expected = cycle < 16 ? thermometer(cycle / 2) : thermometer(adcw);
            so_expected    = cycle >= 16 && cycle < 24 ? bands_expected[cycle - 16] : 1'b0;
            @(posedge clk);
            #1;
            expect_outputs(therm_expected, so_expected, $sformatf("cycle %0d", cycle));
            #8;
            expect_outputs(therm_expected, so_expected, $sformatf("end of cycle %0d", cycle));
        end
    endtask

    task automatic run_pass(input logic [7:0] bands, input logic [2:0] code);
        running_bands = bands;
        adcw          = code;
        idle_normal();
        between_edges();
        test = 1'b1;
        check_pass(bands);
        between_edges();
        test = 1'b0;
        #1;
        expect_outputs(thermometer(adcw), 1'b0, "after the pass");
    endtask

    // ------------------------------------------------------------------------
    // cases
    // ------------------------------------------------------------------------

    task automatic case_pass(input string name, input logic [7:0] bands,
                             input logic [2:0] code);
        begin_case(name);
        run_pass(bands, code);
        end_case();
    endtask

    // Normal mode decodes ADCW with no clock, then with it running.
    task automatic case_normal_decode;
        begin_case("normal_decode");
        stop_clock();
        idle_normal();
        for (int code = 0; code < 8; code++) begin
            adcw = 3'(code);
            #1;
            expect_outputs(thermometer(code), 1'b0, $sformatf("ADCW %0d, CLK stopped", code));
        end
        start_clock();
        for (int code = 7; code >= 0; code--) begin
            between_edges();
            adcw = 3'(code);
            repeat (2) @(posedge clk);
            #1;
            expect_outputs(thermometer(code), 1'b0, $sformatf("ADCW %0d, CLK running", code));
        end
        end_case();
    endtask

    // TEST falls in cycle 9 and clears the pass at once. The sequencer then
    // stays idle, and the next pass starts from code 0.
    task automatic case_test_fall;
        begin_case("test_fall");
        running_bands = 8'hff;
        adcw          = 3'd5;
        idle_normal();
        between_edges();
        test = 1'b1;
        check_pass(8'hff, 9);
        @(posedge clk);
        #4;
        test = 1'b0;
        #1;
        expect_outputs(thermometer(adcw), 1'b0, "TEST just fell");
        repeat (30) begin
            @(posedge clk);
            #1;
            expect_outputs(thermometer(adcw), 1'b0, "TEST low after the pass");
        end
        run_pass(8'h6d, 3'd2);
        end_case();
    endtask

    // RST_N falls in cycle 19, while SO shifts, and holds THERM at code 0
    // and SO low. Released with TEST high, a new pass starts.
    task automatic case_reset_mid_pass;
        begin_case("reset_mid_pass");
        running_bands = 8'hff;
        adcw          = 3'd6;
        idle_normal();
        between_edges();
        test = 1'b1;
        check_pass(8'hff, 19);
        @(posedge clk);
        #4;
        rst_n = 1'b0;
        #1;
        expect_outputs(7'd0, 1'b0, "RST_N just fell");
        for (int code = 0; code < 8; code++) begin
            adcw = 3'(code);
            @(posedge clk);
            #1;
            expect_outputs(7'd0, 1'b0, $sformatf("RST_N low, ADCW %0d", code));
        end
        running_bands = 8'hb7;
        adcw          = 3'd1;
        between_edges();
        rst_n = 1'b1;
        check_pass(8'hb7);
        between_edges();
        test = 1'b0;
        end_case();
    endtask

    // CLK stops at the end of one pass and TEST falls and rises while it is
    // stopped. The second pass must still run in full.
    task automatic case_stopped_clock;
        begin_case("stopped_clock");
        running_bands = 8'hff;
        adcw          = 3'd4;
        idle_normal();
        between_edges();
        test = 1'b1;
        check_pass(8'hff);
        stop_clock();
        #20;
        test = 1'b0;
        #1;
        expect_outputs(thermometer(adcw), 1'b0, "CLK stopped, TEST low");
        #200;
        running_bands = 8'h5a;
        adcw          = 3'd7;
        test          = 1'b1;
        #1;
        expect_outputs(thermometer(adcw), 1'b0, "CLK stopped, TEST high");
        #50;
        start_clock();
        check_pass(8'h5a);
        between_edges();
        test = 1'b0;
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // run
    // ------------------------------------------------------------------------

    initial begin
        logic [7:0] bands;
        logic [2:0] code;

        #3;
        rst_n = 1'b1;
        start_clock();
        repeat (2) @(posedge clk);

        case_pass("running_all",  8'hff, 3'd3);
        case_pass("running_none", 8'h00, 3'd3);
        case_pass("dead_top",     8'h7f, 3'd3);

        for (int run = 0; run < RANDOM_RUNS; run++) begin
            bands = 8'($random(seed));
            code  = 3'($random(seed));
            $display("random_%0d: bands %b, ADCW %0d", run, bands, code);
            case_pass($sformatf("random_%0d", run), bands, code);
        end

        case_normal_decode();
        case_test_fall();
        case_reset_mid_pass();
        case_stopped_clock();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
