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

    initial begin
        q = 1'b0;
        qb = 1'b0;
    end

    always @(S or R) begin
        case ({S, R})
            2'b00: begin q = 1'b0; qb = 1'b0; end
            2'b10: begin q = 1'b1; qb = 1'b0; end
            2'b01: begin q = 1'b0; qb = 1'b1; end
            2'b11: if (q === qb) begin q = 1'bx; qb = 1'bx; end
            default: begin q = 1'bx; qb = 1'bx; end
        endcase
    end

    assign Q = q;
    assign QB = qb;

endmodule
`endcelldefine

`default_nettype wire
