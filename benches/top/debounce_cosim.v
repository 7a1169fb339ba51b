// =============================================================================
// debounce_cosim.v : plain-port wrapper of the debounce for d_cosim
// =============================================================================

`timescale 1ns / 1ps

module debounce_cosim (
    input  clk,
    input  rst_n,
    input  range_a,
    input  raw,
    output touch
);

    cotap_debounce debounce (
        .clk     (clk),
        .rst_n   (rst_n),
        .range_a (range_a),
        .raw     (raw),
        .touch   (touch)
    );

endmodule
