// aon_buf_x2: X = A, powered from the always-on supply VDD
`timescale 1ns/1ps
`celldefine
module aon_buf_x2 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VDDV,
    inout VSS,
`endif
    input A,
    output X
);

`ifdef USE_POWER_PINS
    // function on VDD alone
    wire powered = (VDD === 1'b1) && (VSS === 1'b0);
    wire value = powered ? A : 1'bx;
`else
    wire value = A;
`endif

    // buf turns a floating A into x
    buf (X, value);

    specify
        // begin delays from Liberty, written by orc/specify.py
        // from orc_typ_1p20V_25C, at the grid point nearest 0.1 ns and 0.02 pF
        (A => X) = (0.0806, 0.0837);  // 0.0966 ns, 0.001 pF
        // end delays from Liberty
    endspecify

endmodule
`endcelldefine
