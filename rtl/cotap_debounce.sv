// =============================================================================
// cotap_debounce.sv : debounced touch flag from the raw decisions
// =============================================================================

module cotap_debounce (
    input  logic clk,
    input  logic rst_n,
    input  logic range_a,
    input  logic raw,
    output logic touch
);

    // -------------------------------------------------------------------------
    // Range synchronizer
    // -------------------------------------------------------------------------
    // The first stage samples range_a at the rising clk edge and the second
    // half a period later, with the decisions. A change caught at kT reached
    // the bank before the precharge that follows kT, while the decision at kT
    // either used the old capacitor or a precharge that the change cut short.
    // That decision, sampled at kT + T/2, is the one that the restart skips.
    logic range_rise;
    logic range_fall;
    logic range_change;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) range_rise <= 1'b0;
        else        range_rise <= range_a;
    end

    assign range_change = range_rise != range_fall;

    // -------------------------------------------------------------------------
    // Consecutive-decision count
    // -------------------------------------------------------------------------
    // count holds the consecutive decisions against the flag, so the fourth
    // one toggles touch.
    localparam logic [1:0] LAST = 2'd3;

    logic [1:0] count;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            range_fall <= 1'b0;
            count      <= 2'd0;
            touch      <= 1'b0;
        end else begin
            range_fall <= range_rise;
            if (range_change || raw == touch) begin
                count <= 2'd0;
            end else if (count == LAST) begin
                count <= 2'd0;
                touch <= raw;
            end else begin
                count <= count + 2'd1;
            end
        end
    end

endmodule
