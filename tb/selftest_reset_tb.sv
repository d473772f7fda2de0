// -----------------------------------------------------------------------------
// selftest_reset_tb.sv  sequencer outputs under reset from unknown inputs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module selftest_reset_tb;

    localparam realtime PERIOD = 10.0;

    logic       clk;
    logic       rst_n;
    logic       test;
    logic       cmp;
    logic [2:0] adcw;
    logic [6:0] therm;
    logic       so;

    int         checks   = 0;
    int         unknowns = 0;
    integer     seed     = 5;

    selftest dut (
        .clk   (clk),
        .rst_n (rst_n),
        .test  (test),
        .cmp   (cmp),
        .adcw  (adcw),
        .therm (therm),
        .so    (so)
    );

    // Icarus reads a concatenation that holds one X as unknown as a whole,
    // so every output bit is tested alone.
    task automatic check_outputs(input string where);
        for (int group = 0; group < 7; group++) begin
            checks++;
            if (therm[group] === 1'bx || therm[group] === 1'bz) begin
                unknowns++;
                $display("unknown THERM[%0d] = %b %s", group, therm[group], where);
            end
        end
        checks++;
        if (so === 1'bx || so === 1'bz) begin
            unknowns++;
            $display("unknown SO = %b %s", so, where);
        end
    endtask

    initial begin
        // every input unknown, then RST_N low alone
        #5;
        rst_n = 1'b0;
        #1;
        check_outputs("with every other input unknown");

        // CLK toggles with TEST, CMP and ADCW still unknown
        repeat (4) begin
            #(PERIOD / 2) clk = 1'b1;
            #1 check_outputs("after a rising CLK edge, other inputs unknown");
            #(PERIOD / 2 - 1) clk = 1'b0;
            #1 check_outputs("after a falling CLK edge, other inputs unknown");
        end

        // CLK unknown again between known levels
        clk = 1'bx;
        #1 check_outputs("with CLK unknown");
        clk = 1'b0;

        // TEST high and the clock running as if a pass could start
        test = 1'b1;
        repeat (30) begin
            cmp  = 1'($random(seed));
            adcw = 3'($random(seed));
            #(PERIOD / 2) clk = 1'b1;
            #1 check_outputs("with TEST high and CLK running");
            #(PERIOD / 2 - 1) clk = 1'b0;
        end

        // every known input pattern with CLK still
        for (int pattern = 0; pattern < 32; pattern++) begin
            {test, cmp, adcw} = 5'(pattern);
            #1 check_outputs($sformatf("with TEST, CMP, ADCW = %b", 5'(pattern)));
        end

        $display("reset checks %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
