taps2: time constant of channel 2's ladder, switches and hold capacitors
* ------------------------------------------------------------------------------
* taps2.sp            channel 2 tap time constant and clocked tap lag
* ------------------------------------------------------------------------------

* Channel 2 runs (en2 high) and the rail stays put, so only channel 2's held
* inputs move. Both runs are those of taps.sp with a 5% step on rail2, from
* 0.8 x vrail at 300 ns.

* First run: the clock is held low, so the switches stay closed and no kick
* rides on the step. tau_ns is the later of the two held inputs' 63% points.
* The foot must close with en2 alone, since no clock edge comes.

* Second run: the clock runs, the step comes 9 ns before a rising clock edge,
* and lag_ns = T / ln(e1 / e2) is read from the held inputs 1 ns before that
* edge and the next, and at the end, as in taps.sp.

.include ../analog/monitor2.spice

.param clock_on = 0
.param rail2_level = {0.8 * vrail}
.csparam period = {1 / fclk}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vrail     rail      0        {vrail}
vrail2    rail2     0        pwl(0 {rail2_level} 300n {rail2_level} 301n {1.05 * rail2_level})
vrefsrc   vref_src  0        {vref}
rref      vref_src  vref     1k
vclk      clk_src   0        pulse(0 {clock_on * vdd} 10n 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk      clk_src   clk_in   1k

* ------------------------------------------------------------------------------
* Monitor and loads
* ------------------------------------------------------------------------------
vhyst     hyst      0        0
vreset    rst_n     0        {vdd}
venable   en2       0        {vdd}
xmon      rail  rail2  vref  clk_in  hyst  rst_n  en2  rst2_n
+         above_uv  above_ov  above_uv2  above_ov2  clk2  clk_logic  vdd  0   monitor2
cuv       above_uv   0  5f
cov       above_ov   0  5f
cuv2      above_uv2  0  5f
cov2      above_ov2  0  5f
vreset2   rst2_n    0        {vdd}
cclk2     clk2       0  5f
clogic    clk_logic  0  5f

.control
save v(xmon.uv2_inp) v(xmon.ov2_inp)
tran 0.2n 900n
meas tran uv_start find v(xmon.uv2_inp) at=299n
meas tran uv_end   find v(xmon.uv2_inp) at=900n
meas tran ov_start find v(xmon.ov2_inp) at=299n
meas tran ov_end   find v(xmon.ov2_inp) at=900n
let uv_target = uv_start + 0.632 * (uv_end - uv_start)
let ov_target = ov_start + 0.632 * (ov_end - ov_start)
meas tran uv_cross when v(xmon.uv2_inp)=$&uv_target rise=1
meas tran ov_cross when v(xmon.ov2_inp)=$&ov_target rise=1
let uv_tau_ns = (uv_cross - 300.5e-9) * 1e9
let ov_tau_ns = (ov_cross - 300.5e-9) * 1e9
let tau_ns = max(uv_tau_ns, ov_tau_ns)
print uv_tau_ns ov_tau_ns tau_ns

* reset drops the save list, so it is given again
alterparam clock_on = 1
reset
save v(xmon.uv2_inp) v(xmon.ov2_inp)
tran 0.1n 1010n
meas tran uv_first  find v(xmon.uv2_inp) at=309n
meas tran uv_second find v(xmon.uv2_inp) at=409n
meas tran uv_final  find v(xmon.uv2_inp) at=1009n
meas tran ov_first  find v(xmon.ov2_inp) at=309n
meas tran ov_second find v(xmon.ov2_inp) at=409n
meas tran ov_final  find v(xmon.ov2_inp) at=1009n
let uv_lag_ns = 1e9 * period / ln((uv_final - uv_first) / (uv_final - uv_second))
let ov_lag_ns = 1e9 * period / ln((ov_final - ov_first) / (ov_final - ov_second))
let lag_ns = max(uv_lag_ns, ov_lag_ns)
print uv_lag_ns ov_lag_ns lag_ns
.endc
.end
