// ngspice d_cosim shell around the trim search: one input and one output vector.
`timescale 1ns / 1ps

module trim_search_cosim #(
    parameter int PARK_CYCLES   = 10,
    parameter int SETTLE_CYCLES = 15,
    parameter int LOOKS         = 64
) (
    input  logic [3:0] din,   // clk rst_n start hit
    output logic [6:0] dout   // trim[4:0] done sampling
);

    // The bridges pass through X between their thresholds, and 0 -> X -> 1 would clock
    // every flop twice, so only a clean 1 counts as high.
    logic [3:0] level;
    assign level = {din[3] === 1'b1, din[2] === 1'b1, din[1] === 1'b1, din[0] === 1'b1};

    trim_search #(
        .PARK_CYCLES  (PARK_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .LOOKS        (LOOKS)
    ) search (
        .clk  (level[3]),
        .rst_n(level[2]),
        .start(level[1]),
        .hit  (level[0]),
        .trim (dout[6:2]),
        .done (dout[1])
    );

    // one look a window: the bench reads each look's code and HIT from the search state
    assign dout[0] = (search.state == search.SAMPLE);

endmodule
