// -----------------------------------------------------------------------------
// analog_model.sv  behavioural bands, detector and comparator
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module analog_model #(
    parameter realtime START_NS     = 8.1,
    parameter realtime DECISION_NS  = 0.3
) (
    input  logic       clk,
    input  logic [6:0] therm,
    input  logic [7:0] running_bands,
    output logic       cmp
);

    realtime changed = 0.0;
    int      groups = -1;

    // groups on, or -1 for a code that is not a clean thermometer code
    function automatic int groups_on(input logic [6:0] value);
        for (int count = 0; count < 8; count++)
            if (value === 7'((1 << count) - 1))
                return count;
        return -1;
    endfunction

    always @(therm) begin
        changed = $realtime;
        groups  = groups_on(therm);
    end

    // The detector reads high only once the band runs and has held for the
    // slowest start. The decision is taken on the rising edge and held by
    // the SR latch until the next one, which powers up in no known state.
    initial cmp = 1'bx;

    always @(posedge clk)
        cmp <= #(DECISION_NS) (groups >= 0 && running_bands[groups] === 1'b1
                               && $realtime - changed >= START_NS);

endmodule
