// Stand-in testbench for the runner's test: it finishes with exit 0 and never prints a PASS line
`timescale 1ns/1ps
module sar_ctrl_tb;
    initial $finish;
endmodule
