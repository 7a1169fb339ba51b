// =============================================================================
// model_curve.sv : Vx of the model against the electrode
// =============================================================================

`timescale 1ns / 1ps

module model_curve #(
    parameter real c_a     = 10.0e-12,
    parameter real c_b     = 2.5e-12,
    parameter real c_top_a = 0.30e-12,
    parameter real c_top_b = 0.30e-12,
    parameter real c_pad   = 0.30e-12,
    parameter real q_a     = 0.0,
    parameter real q_b     = 0.0,
    parameter real v_trip  = 0.0,

    // electrode from 0.5 C to 3 C of the nominal bank
    parameter int  points  = 201
);

    localparam real period   = 1.0e9 / 32768.0;
    localparam real nominal_a = 10.0e-12;
    localparam real nominal_b = 2.5e-12;

    real  vr    = 1.5;
    real  vth   = 1.25;
    real  cp    = 0.0;
    logic clk   = 1'b1;
    logic range_a;
    logic rst_n;
    real  vx;
    logic raw;
    logic touch;

    cotap_model #(
        .c_a     (c_a),
        .c_b     (c_b),
        .c_top_a (c_top_a),
        .c_top_b (c_top_b),
        .c_pad   (c_pad),
        .q_a     (q_a),
        .q_b     (q_b),
        .v_trip  (v_trip)
    ) model (
        .vr      (vr),
        .vth     (vth),
        .cp      (cp),
        .clk     (clk),
        .range_a (range_a),
        .rst_n   (rst_n),
        .vx      (vx),
        .raw     (raw),
        .touch   (touch)
    );

    // -------------------------------------------------------------------------
    // One period a point, Vx read late in the share and raw after the edge
    // -------------------------------------------------------------------------
    // Each electrode value is set inside a precharge, so the share that
    // follows sees it from its start.
    integer file;
    string  path;
    real    nominal;
    real    shared;

    initial begin
        if (!$value$plusargs("out=%s", path)) begin
            $display("Error: no +out=FILE");
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("Error: can't write %s", path);
            $fatal(1);
        end
        $fdisplay(file, "# cp_pf vx_v touched, range A then range B");

        rst_n = 1'b0;
        for (int range = 0; range < 2; range++) begin
            range_a = (range == 0);
            nominal = range_a ? nominal_a : nominal_b;
            if (range > 0)
                $fdisplay(file, "\n");

            for (int i = 0; i < points; i++) begin
                cp = nominal * (0.5 + 2.5 * i / (points - 1));
                #(period / 4);
                clk = 1'b0;
                #(period / 2 - 100.0);
                shared = vx;
                #100.0;
                clk = 1'b1;
                #(period / 4);
                if (raw !== 1'b0 && raw !== 1'b1) begin
                    $display("Error: no decision at cp = %g F", cp);
                    $fatal(1);
                end
                $fdisplay(file, "%8.4f %9.5f %0d", cp * 1.0e12, shared, raw);
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
