// drives pufarb_sr_wn's model through S first, R first and a tie, printing Q and QB after each step
`timescale 1ns / 1ps
module pufarb_tb;
    reg S = 1'b0;
    reg R = 1'b0;
    wire Q;
    wire QB;

    pufarb_sr_wn dut (.S(S), .R(R), .Q(Q), .QB(QB));

    initial begin
        #1 $display("idle %b %b", Q, QB);
        S = 1'b1;
        #1 $display("s_first %b %b", Q, QB);
        R = 1'b1;
        #1 $display("s_won_held %b %b", Q, QB);
        S = 1'b0;
        #1 $display("s_falls %b %b", Q, QB);
        R = 1'b0;
        #1 $display("idle_again %b %b", Q, QB);
        R = 1'b1;
        #1 $display("r_first %b %b", Q, QB);
        R = 1'b0;
        #1 {S, R} = 2'b11;
        #1 $display("tie %b %b", Q, QB);
        {S, R} = 2'b00;
        #1 S = 1'b1;
        #0 R = 1'b1;
        #1 $display("tie_in_order %b %b", Q, QB);
        {S, R} = 2'b00;
        #1 R = 1'b1;
        #0 S = 1'b1;
        #1 $display("tie_other_order %b %b", Q, QB);
        $finish;
    end
endmodule
