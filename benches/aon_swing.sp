* aon_buf_x2 output swing with VDDV at 0 V
* default for a run by hand; signoff adds the corner's vdd after it
.param vdd=1.2

* supplies in sleep
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddv vddv 0 0

* A low for 2 ns, then high
va a 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd})

xdut a x vdd vddv vss aon_buf_x2
cx x 0 5f

.tran 5p 4n
.meas tran x_low find v(x) at=1.9n
.meas tran x_high find v(x) at=3.9n
.meas tran sleep_swing_pct param='(x_high - x_low) / vdd * 100'
.end
