// rdffr_x1: rising-edge flip-flop with asynchronous clear and a retention slave on VDD.
// The model follows the transistors as two latches. The master, on VDDV, is open while CLK is
// low and is cleared while CLK is high and RESET_B low. The slave takes the master while
// CLK & RETN is high and clears while !RESET_B & RETN is high, so with RETN low it holds, and
// it keeps its value through VDDV off only if RETN was low first.
`timescale 1ns/1ps
`celldefine
module rdffr_x1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VDDV,
    inout VSS,
`endif
    input CLK,
    input D,
    input RESET_B,
    input RETN,
    output Q
);

`ifdef USE_POWER_PINS
    wire backup = (VDD === 1'b1) && (VSS === 1'b0);
    wire primary = (VDDV === 1'b1) && (VSS === 1'b0);
`else
    wire backup = 1'b1;
    wire primary = 1'b1;
`endif

    // master, VDDV
    reg master;
    always @(primary or CLK or D or RESET_B)
        if (!primary)
            master = 1'bx;
        else if (CLK === 1'b0)
            master = D;
        else if (CLK !== 1'b1)
            master = (master === D) ? master : 1'bx;
        else if (RESET_B === 1'b0)
            master = 1'b0;
        else if (RESET_B !== 1'b1 && master !== 1'b0)
            master = 1'bx;

    wire master_out = primary ? (master & RESET_B) : 1'bx;

    // slave gating and latch, VDD
    wire pass = CLK & RETN;
    wire clear = ~RESET_B & RETN;
    reg slave;
    always @(backup or primary or pass or clear or master_out or RETN)
        if (!backup)
            slave = 1'bx;
        // RETN high while VDDV is off: the clear and the pass gate see an unpowered master
        else if (!primary && RETN !== 1'b0)
            slave = 1'bx;
        else if (clear === 1'b1)
            slave = 1'b0;
        else if (clear !== 1'b0)
            slave = (slave === 1'b0) ? 1'b0 : 1'bx;
        else if (pass === 1'b1)
            slave = master_out;
        else if (pass !== 1'b0)
            slave = (slave === master_out) ? slave : 1'bx;

    // activity that the slave ignores while it retains
    always @(CLK)
        if (RETN === 1'b0 && backup)
            $display("WARNING: %m: CLK went to %b at %0.3f ns while RETN is low; the slave ignores it",
                     CLK, $realtime);
    always @(RESET_B)
        if (RETN === 1'b0 && backup)
            $display("WARNING: %m: RESET_B went to %b at %0.3f ns while RETN is low; the slave ignores it",
                     RESET_B, $realtime);

    // output inverter, VDDV
    wire value = primary ? slave : 1'bx;
    buf (Q, value);

    specify
        // begin delays from Liberty, written by orc/specify.py
        // from orc_typ_1p20V_25C, at the grid point nearest 0.1 ns and 0.02 pF
        (CLK => Q) = (0.4339, 0.4296);  // 0.0966 ns, 0.0234 pF
        (RESET_B +=> Q) = 0.5284;  // 0.0966 ns, 0.0234 pF
        (RETN -=> Q) = 0.5640;  // 0.0966 ns, 0.0234 pF
        $setuphold(posedge CLK, D, 0.0163, -0.0019);  // 0.0186 ns and 0.0186 ns
        $recrem(posedge RESET_B, posedge CLK, -0.0144, 0.0150);  // 0.0186 ns and 0.0186 ns
        $width(posedge CLK, 0.3013);  // 0.0186 ns
        $width(negedge CLK, 0.0694);  // 0.0186 ns
        $width(negedge RESET_B, 0.458125);  // 0.0186 ns
        // end delays from Liberty
    endspecify

endmodule
`endcelldefine
