// -----------------------------------------------------------------------------
// selftest.sv  self-test sequencer with thermometer band decoder
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module selftest (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       cmp,
    input  logic [2:0] adcw,
    output logic [6:0] therm,
    output logic       so
);

    localparam logic [4:0] SHIFT_FIRST = 5'd16;
    localparam logic [4:0] LAST_CYCLE  = 5'd24;

    logic       running;
    logic [4:0] cycle;
    logic [7:0] mask;
    logic       clear_n;
    logic [2:0] code;
    logic       stepping;

    // A tester may stop CLK before TEST falls, so TEST low clears the
    // sequencer without a clock and the next pass always starts from idle.
    // TEST must therefore rise clear of a CLK edge, as any reset release.
    assign clear_n = rst_n & test;

    // cycle counter, saturating after the shift window
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            running <= 1'b0;
            cycle   <= '0;
        end else begin
            running <= 1'b1;
            if (running && cycle != LAST_CYCLE)
                cycle <= cycle + 5'd1;
        end
    end

    // Mask samples enter at the top, so bit 0 holds 0 until the eighth
    // sample lands and mask[0] then leaves first through bit 0.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            mask <= '0;
        else if (running && cycle < SHIFT_FIRST && cycle[0])
            mask <= {cmp, mask[7:1]};
        else if (running && cycle >= SHIFT_FIRST)
            mask <= {1'b0, mask[7:1]};
    end

    // band code and thermometer decode
    assign stepping = running && cycle < SHIFT_FIRST;
    assign code     = stepping ? cycle[3:1] : adcw;

    // RST_N low gates both outputs as well as clearing the flops, so THERM
    // shows code 0 and SO is low even while ADCW or the flops are unknown.
    always_comb
        for (int group = 0; group < 7; group++)
            therm[group] = rst_n && (code > 3'(group));

    assign so = rst_n && mask[0];

endmodule
