* rdffr_x1 retention: a 0 and a 1 kept through 1 us of sleep with VDDV at 0 V, and the VDD current in sleep
* default for a run by hand; signoff adds the corner's vdd after it
.param vdd=1.2

* Each flip-flop has its own VDD source, so that the sleep current is read per cell.
vvss vss 0 0
vvdd0 vdd0 0 {vdd}
vvdd1 vdd1 0 {vdd}

* sequence: clear, store on one clock edge, RETN low, VDDV off for 1 us, VDDV on, RETN high
vvddv vddv 0 pwl(0 {vdd} 20n {vdd} 21n 0 1021n 0 1022n {vdd})
vret retn 0 pwl(0 {vdd} 15n {vdd} 15.05n 0 1030n 0 1030.05n {vdd})
vclk clk 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0)

* VDDV-powered drivers: RESET_B low for the first 2 ns, then at VDDV
vrst rst_en 0 pwl(0 0 2n 0 2.05n 1)
brst reset_b 0 v = v(rst_en) * v(vddv)

* D of the second flip-flop is high while VDDV is on
vd0 d0 0 0
bd1 d1 0 v = v(vddv)

xdut0 clk d0 reset_b retn q0 vdd0 vddv vss rdffr_x1
xdut1 clk d1 reset_b retn q1 vdd1 vddv vss rdffr_x1
cq0 q0 0 5f
cq1 q1 0 5f

.tran 10p 1040n 0 2n

* stored before sleep, still on the latch node LQ at the end of sleep, and shown again after wake.
* A latch that lost its supply can come back with the old value from leftover charge, so LQ is read too.
.meas tran q0_stored find v(q0) at=14n
.meas tran q1_stored find v(q1) at=14n
.meas tran lq0_slept find v(xdut0.lq) at=1020n
.meas tran lq1_slept find v(xdut1.lq) at=1020n
.meas tran q0_woken find v(q0) at=1039n
.meas tran q1_woken find v(q1) at=1039n
.meas tran held param='(q0_stored < 0.1 * vdd) * (q1_stored > 0.9 * vdd) * (lq0_slept < 0.1 * vdd) * (lq1_slept > 0.9 * vdd) * (q0_woken < 0.1 * vdd) * (q1_woken > 0.9 * vdd)'

* VDD current of each cell over the last 100 ns of sleep; the larger one is the figure
.meas tran leak0 avg i(vvdd0) from=920n to=1020n
.meas tran leak1 avg i(vvdd1) from=920n to=1020n
.meas tran sleep_leak_na param='max(-leak0, -leak1) * 1e9'
.end
