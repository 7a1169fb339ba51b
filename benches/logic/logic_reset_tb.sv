// =============================================================================
// logic_reset_tb.sv : unknown outputs of the debounce after reset
// =============================================================================

`timescale 1ns / 1ps

module logic_reset_tb;

    // -------------------------------------------------------------------------
    // Timing and stimulus
    // -------------------------------------------------------------------------
    localparam real PERIOD  = 1.0e9 / 32768.0;   // ns
    localparam real HALF    = PERIOD / 2.0;
    localparam real T_RAW   = 50.0;              // ns, raw after the rising edge
    localparam int  PERIODS = 28;

    // electrode of each share (1 touched) and raw of the debounce alone
    // Kept as variables, because Icarus reads every character of a string
    // parameter as 0.
    string electrode = "0001111100000111111000011110";
    string pattern   = "0111110000110111110001111000";

    real  vr  = 1.5;
    real  vth = 1.25;
    real  cp  = 10.0e-12;
    real  vx;
    logic clk = 1'b1;
    logic range_a;
    logic rst_n;
    logic raw;
    logic touch;
    logic raw_alone;
    logic touch_alone;

    cotap_model model (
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

    cotap_debounce debounce (
        .clk     (clk),
        .rst_n   (rst_n),
        .range_a (range_a),
        .raw     (raw_alone),
        .touch   (touch_alone)
    );

    always #(HALF) clk = !clk;

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    // touch counts from the assertion of reset on. raw is the comparator's held
    // decision, which rst_n does not reset, so it counts from the first
    // decision on.
    int unknown_outputs = 0;
    int samples         = 0;
    bit reset_seen      = 0;
    bit decided         = 0;

    task automatic sample(input string where);
        if (reset_seen) begin
            samples += 2;
            if ($isunknown(touch)) begin
                unknown_outputs++;
                $display("UNKNOWN %.3f ns, %s: touch of the model is %b", $realtime, where, touch);
            end
            if ($isunknown(touch_alone)) begin
                unknown_outputs++;
                $display("UNKNOWN %.3f ns, %s: touch of the debounce alone is %b",
                         $realtime, where, touch_alone);
            end
        end
        if (decided) begin
            samples++;
            if ($isunknown(raw)) begin
                unknown_outputs++;
                $display("UNKNOWN %.3f ns, %s: raw of the model is %b", $realtime, where, raw);
            end
        end
    endtask

    always @(clk)
        #1 sample(clk ? "rising edge" : "falling edge");

    // -------------------------------------------------------------------------
    // Electrode and raw, one value a period
    // -------------------------------------------------------------------------
    initial begin
        #1 range_a = 1'b1;
        for (int k = 0; k < PERIODS; k++) begin
            cp = electrode[k] == "1" ? 20.0e-12 : 10.0e-12;
            @(posedge clk);
            #(T_RAW) raw_alone = pattern[k] == "1";
            decided = 1;
            #(HALF / 2.0 - T_RAW);
        end
    end

    // -------------------------------------------------------------------------
    // Reset from undriven, and again while touched
    // -------------------------------------------------------------------------
    // rst_n stays undriven until it is driven low, because a variable that
    // starts at 0 gives no falling edge.
    initial begin
        #200 rst_n = 1'b0;
        reset_seen = 1;
        #1 sample("reset asserted");
        #(PERIOD + HALF / 2.0 - 201.0) rst_n = 1'b1;
        #1 sample("reset released");

        #(10 * PERIOD) rst_n = 1'b0;
        #1 sample("reset asserted");
        #(PERIOD) rst_n = 1'b1;
        #1 sample("reset released");

        #((PERIODS - 12) * PERIOD);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("done");
        $finish;
    end

endmodule
