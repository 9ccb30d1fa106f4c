`timescale 1ns / 1ps
`default_nettype none

`celldefine
module pufdly_buf_wn (
    A,
    X
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);

    input  A;
    output X;

`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
`endif

    buf buf0 (X, A);

endmodule
`endcelldefine

`default_nettype wire
