`timescale 1ns / 1ps

module tc_buf (A, X);
    input  A;
    output X;

    buf buf0 (X, A);
endmodule
