// =============================================================================
// model_tb.sv : model Vx at the whole-circuit comparison points
// =============================================================================

`timescale 1ns / 1ps

module model_tb #(
    parameter real c_a         = 10.0e-12,
    parameter real c_b         = 2.5e-12,
    parameter real c_top_a     = 0.30e-12,
    parameter real c_top_b     = 0.30e-12,
    parameter real c_pad       = 0.30e-12,
    parameter real q_a         = 0.0,
    parameter real q_b         = 0.0,
    parameter real v_trip      = 0.0,
    parameter bit  range       = 1'b1,
    parameter real c_untouched = 10.0e-12,
    parameter real c_touched   = 20.0e-12
);

    localparam real PERIOD = 1.0e9 / 32768.0;
    localparam real EARLY  = 100.0;

    real  vr  = 1.5;
    real  vth = 1.25;
    real  cp;
    real  vx;
    logic clk;
    logic range_a;
    logic rst_n;
    logic raw;
    logic touch;

    cotap_model #(
        .c_a(c_a), .c_b(c_b), .c_top_a(c_top_a), .c_top_b(c_top_b),
        .c_pad(c_pad), .q_a(q_a), .q_b(q_b), .v_trip(v_trip)
    ) dut (
        .vr(vr), .vth(vth), .cp(cp), .clk(clk), .range_a(range_a),
        .rst_n(rst_n), .vx(vx), .raw(raw), .touch(touch)
    );

    // clock high from the start, as in the whole-circuit runs
    initial begin
        clk = 1'b1;
        forever begin
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2) clk = 1'b1;
        end
    end

    // electrode untouched, finger from 1.25T
    initial begin
        range_a = range;
        cp      = c_untouched;
        rst_n   = 1'b0;
        #(0.4 * PERIOD) rst_n = 1'b1;
        #(0.85 * PERIOD) cp = c_touched;
    end

    initial begin
        #(PERIOD - EARLY)       $display("vx_untouched = %.6f", vx);
        #(PERIOD)               $display("vx_touched = %.6f", vx);
        #(EARLY + 200.0)        $display("raw_touched = %b", raw);
        $display("done");
        $finish;
    end

endmodule
