`timescale 1ns / 1ps
`default_nettype none

// SR-latch arbiter: the first input to rise wins. Idle (S = R = 0) gives Q = QB = 0, S first
// gives Q = 1, R first gives QB = 1, and both high holds the decision. Both rising together
// from idle leaves the race undecided (x), as the statetable does.
`celldefine
module pufarb_sr_wn (
    S,
    R,
    Q,
    QB
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    input  S;
    input  R;
    output Q;
    output QB;

`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
`endif

    reg q;
    reg qb;
    reg s_was;
    reg r_was;
    realtime s_rise;
    realtime r_rise;

    initial begin
        q = 1'b0;
        qb = 1'b0;
        s_was = 1'b0;
        r_was = 1'b0;
        s_rise = -1.0;
        r_rise = -2.0;
    end

    // a rise of each input at one time from idle is a tie, in whichever order the
    // simulator applies the two events
    always @(S or R) begin
        if (S === 1'b1 && s_was !== 1'b1) s_rise = $realtime;
        if (R === 1'b1 && r_was !== 1'b1) r_rise = $realtime;
        s_was = S;
        r_was = R;
        case ({S, R})
            2'b00: begin q = 1'b0; qb = 1'b0; end
            2'b10: begin q = 1'b1; qb = 1'b0; end
            2'b01: begin q = 1'b0; qb = 1'b1; end
            2'b11: if (q === qb || s_rise == r_rise) begin q = 1'bx; qb = 1'bx; end
            default: begin q = 1'bx; qb = 1'bx; end
        endcase
    end

    assign Q = q;
    assign QB = qb;

endmodule
`endcelldefine

`default_nettype wire
