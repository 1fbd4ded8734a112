// iso_and_x1: Y = A & !ISO, held low by ISO also with VDDV off
`timescale 1ns/1ps
`celldefine
module iso_and_x1 (
`ifdef USE_POWER_PINS
    inout VDDV,
    inout VSS,
`endif
    input A,
    input ISO,
    output Y
);

    wire logic_value = A & ~ISO;

`ifdef USE_POWER_PINS
    // clamp and gate
    wire clamped = (ISO === 1'b1) && (VSS === 1'b0);
    wire powered = (VDDV === 1'b1) && (VSS === 1'b0);
    wire value = clamped ? 1'b0 : powered ? logic_value : 1'bx;
`else
    wire value = logic_value;
`endif

    buf (Y, value);

    specify
        // begin delays from Liberty, written by orc/specify.py
        // from orc_typ_1p20V_25C, at the grid point nearest 0.1 ns and 0.02 pF
        (A => Y) = (0.2187, 0.1290);  // 0.0966 ns, 0.0234 pF
        (ISO => Y) = (0.1918, 0.1046);  // 0.0966 ns, 0.0234 pF
        // end delays from Liberty
    endspecify

endmodule
`endcelldefine
