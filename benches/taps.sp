taps: time constant of the ladder, switches and hold capacitors
* ------------------------------------------------------------------------------
* taps.sp             tap time constant and clocked tap lag
* ------------------------------------------------------------------------------

* First run: the clock is held low, so the switches stay closed and no kick
* rides on the step. tau_ns is the later of the two held inputs' 63% points
* after a 1.00 V to 1.05 V rail step.

* Second run: the clock runs and the held inputs follow the ladder only
* while the switches are closed. The step comes 9 ns before a rising clock
* edge. Each held input is read 1 ns before that edge and the next, and the
* error left after one whole cycle gives the effective time constant,
* lag_ns = T / ln(e1 / e2), of the later tap.

.include ../analog/monitor.spice

.param clock_on = 0
.csparam period = {1 / fclk}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vrail     rail      0        pwl(0 {vrail} 300n {vrail} 301n {vrail + 0.05})
vrefsrc   vref_src  0        {vref}
rref      vref_src  vref     1k
vclk      clk_src   0        pulse(0 {clock_on * vdd} 10n 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk      clk_src   clk_in   1k

* ------------------------------------------------------------------------------
* Monitor and loads
* ------------------------------------------------------------------------------
vhyst     hyst      0        0
vreset    rst_n     0        {vdd}
xmon      rail  vref  clk_in  hyst  rst_n  above_uv  above_ov  clk_logic  vdd  0   monitor
cuv       above_uv   0  5f
cov       above_ov   0  5f
clogic    clk_logic  0  5f

.control
save v(xmon.uv_inp) v(xmon.ov_inp)
tran 0.2n 900n
meas tran uv_start find v(xmon.uv_inp) at=299n
meas tran uv_end   find v(xmon.uv_inp) at=900n
meas tran ov_start find v(xmon.ov_inp) at=299n
meas tran ov_end   find v(xmon.ov_inp) at=900n
let uv_target = uv_start + 0.632 * (uv_end - uv_start)
let ov_target = ov_start + 0.632 * (ov_end - ov_start)
meas tran uv_cross when v(xmon.uv_inp)=$&uv_target rise=1
meas tran ov_cross when v(xmon.ov_inp)=$&ov_target rise=1
let uv_tau_ns = (uv_cross - 300.5e-9) * 1e9
let ov_tau_ns = (ov_cross - 300.5e-9) * 1e9
let tau_ns = max(uv_tau_ns, ov_tau_ns)
print uv_tau_ns ov_tau_ns tau_ns

* reset drops the save list, so it is given again
alterparam clock_on = 1
reset
save v(xmon.uv_inp) v(xmon.ov_inp)
tran 0.1n 1010n
meas tran uv_first  find v(xmon.uv_inp) at=309n
meas tran uv_second find v(xmon.uv_inp) at=409n
meas tran uv_final  find v(xmon.uv_inp) at=1009n
meas tran ov_first  find v(xmon.ov_inp) at=309n
meas tran ov_second find v(xmon.ov_inp) at=409n
meas tran ov_final  find v(xmon.ov_inp) at=1009n
let uv_lag_ns = 1e9 * period / ln((uv_final - uv_first) / (uv_final - uv_second))
let ov_lag_ns = 1e9 * period / ln((ov_final - ov_first) / (ov_final - ov_second))
let lag_ns = max(uv_lag_ns, ov_lag_ns)
print uv_lag_ns ov_lag_ns lag_ns
.endc
.end
