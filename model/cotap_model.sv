// =============================================================================
// cotap_model.sv : real-number model of the COTAP converter and comparator
// =============================================================================

`timescale 1ns / 1ps

module cotap_model #(
    // bank and parasitics, farads
    parameter real c_a      = 10.0e-12,
    parameter real c_b      = 2.5e-12,
    parameter real c_top_a  = 0.30e-12,
    parameter real c_top_b  = 0.30e-12,
    parameter real c_pad    = 0.30e-12,

    // charge left on top by the switches in each share, coulombs
    parameter real q_a      = 0.0,
    parameter real q_b      = 0.0,

    // comparator trip point above vth, volts
    parameter real v_trip   = 0.0,

    // precharge that a newly selected capacitor needs, and raw after clk
    parameter real t_settle = 2.0e-6,
    parameter real t_raw    = 50.0e-9
) (
    input  real  vr,
    input  real  vth,
    input  real  cp,
    input  logic clk,
    input  logic range_a,
    input  logic rst_n,
    output real  vx,
    output logic raw,
    output logic touch
);

    // -------------------------------------------------------------------------
    // Range latch, transparent while clk is high (p1)
    // -------------------------------------------------------------------------
    logic    range_held;
    realtime precharge_from;

    initial begin
        range_held     = 1'bx;
        precharge_from = 0.0;
    end

    always @(posedge clk)
        precharge_from = $realtime;

    always @(clk or range_a)
        if (clk === 1'b1 && range_held !== range_a) begin
            range_held     = range_a;
            precharge_from = $realtime;
        end

    // -------------------------------------------------------------------------
    // Charge balance of the shared node
    // -------------------------------------------------------------------------
    // In p1 C and its top-plate parasitic charge to vr with bot at ground and
    // the pad side is discharged. In p2 bot lifts to vr, and the charge on top
    // (relative to bot for C, to ground for the rest), plus what the switches
    // leave, is shared with the pad side and the electrode:
    //   C (vx - vr) + (c_top + c_pad + cp) vx = (C + c_top) vr_p1 + q
    real  c_sel, c_top_sel, q_sel;
    real  c_share, c_top_share;
    real  q_share;
    real  cp_share;
    logic sharing;
    logic settled;

    initial begin
        sharing     = 1'b0;
        settled     = 1'b0;
        c_share     = 0.0;
        c_top_share = 0.0;
        q_share     = 0.0;
        cp_share    = 0.0;
    end

    always @* begin
        c_sel     = range_held ? c_a     : c_b;
        c_top_sel = range_held ? c_top_a : c_top_b;
        q_sel     = range_held ? q_a     : q_b;
    end

    // Every variable is an argument, because a continuous assignment
    // evaluates a function again only when one of its arguments changes.
    function automatic real shared(input real charge, input real bank, input real top,
                                   input real reference, input real electrode);
        return (charge + bank * reference) / (bank + top + c_pad + electrode);
    endfunction

    // The bank of the share is held apart from the latch, which opens at the
    // rising clk edge that takes the decision.
    always @(negedge clk) begin
        settled     = range_held !== 1'bx
                      && ($realtime - precharge_from) * 1.0e-9 >= t_settle;
        c_share     = c_sel;
        c_top_share = c_top_sel;
        q_share     = (c_sel + c_top_sel) * vr + q_sel;
        cp_share    = cp;
        sharing     = 1'b1;
    end

    // A finger that joins brings no charge. One that leaves takes its share.
    always @(cp)
        if (sharing) begin
            if (cp < cp_share)
                q_share = q_share - (cp_share - cp)
                          * shared(q_share, c_share, c_top_share, vr, cp_share);
            cp_share = cp;
        end

    assign vx = sharing ? shared(q_share, c_share, c_top_share, vr, cp_share) : vr;

    // -------------------------------------------------------------------------
    // Decision at the rising clk edge, held until the next one
    // -------------------------------------------------------------------------
    // A share that followed no full precharge gives no defined decision.
    initial raw = 1'bx;

    always @(posedge clk) begin
        if (sharing && settled)
            raw <= #(t_raw * 1.0e9) (vx < vth + v_trip);
        else
            raw <= #(t_raw * 1.0e9) 1'bx;
        sharing = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Debounce, the RTL of the IP
    // -------------------------------------------------------------------------
    cotap_debounce debounce (
        .clk     (clk),
        .rst_n   (rst_n),
        .range_a (range_a),
        .raw     (raw),
        .touch   (touch)
    );

endmodule
