// ngspice d_cosim shell around the trim search: one input and one output vector.
`timescale 1ns / 1ps

module trim_search_cosim (
    input  logic [3:0] din,   // clk rst_n start hit
    output logic [6:0] dout   // trim[4:0] done sampling
);

    trim_search search (
        .clk  (din[3]),
        .rst_n(din[2]),
        .start(din[1]),
        .hit  (din[0]),
        .trim (dout[6:2]),
        .done (dout[1])
    );

    // the bench reads each decision's window from the search state
    assign dout[0] = (search.state == search.SAMPLE);

endmodule
