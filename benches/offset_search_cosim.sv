// The start-up offset search with its own 50 MHz clock, for ngspice's d_cosim.
`timescale 1ns / 1ps

module offset_search_cosim #(
    parameter real HALF_PERIOD_NS = 10.0
) (
    input  logic [7:0] inputs,    // rst_n, crossing, trim_override, trim_value[4:0]
    output logic [6:0] outputs    // trim[4:0], cal, done
);

    // CLOCK
    // The clock stays inside Icarus: an analog clock source would put a breakpoint on every
    // edge, and each breakpoint cuts ngspice's next step to a tenth.
    logic clk = 1'b0;
    always #(HALF_PERIOD_NS) clk = ~clk;

    logic [4:0] trim;
    logic cal, done;

    offset_search search (
        .clk          (clk),
        .rst_n        (inputs[7]),
        .crossing     (inputs[6]),
        .trim_override(inputs[5]),
        .trim_value   (inputs[4:0]),
        .trim         (trim),
        .cal          (cal),
        .done         (done)
    );

    assign outputs = {trim, cal, done};

endmodule
