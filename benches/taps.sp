taps: time constant of the ladder and hold capacitors
* ------------------------------------------------------------------------------
* taps.sp             ladder time constant, clock held low
* ------------------------------------------------------------------------------

* The clock is held low so no kickback rides on the step. The figure is the
* later of the two taps' 63% points after a 1.00 V to 1.05 V rail step.

.include ../analog/monitor.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vrail     rail      0        pwl(0 {vrail} 20n {vrail} 21n {vrail + 0.05})
vrefsrc   vref_src  0        {vref}
rref      vref_src  vref     1k
vclk      clk_src   0        0
rclk      clk_src   clk_in   1k

* ------------------------------------------------------------------------------
* Monitor and loads
* ------------------------------------------------------------------------------
xmon      rail  vref  clk_in  above_uv  above_ov  clk_logic  vdd  0   monitor
cuv       above_uv   0  5f
cov       above_ov   0  5f
clogic    clk_logic  0  5f

.control
save v(xmon.uv_tap) v(xmon.ov_tap)
tran 0.2n 600n
meas tran uv_start find v(xmon.uv_tap) at=19n
meas tran uv_end   find v(xmon.uv_tap) at=600n
meas tran ov_start find v(xmon.ov_tap) at=19n
meas tran ov_end   find v(xmon.ov_tap) at=600n
let uv_target = uv_start + 0.632 * (uv_end - uv_start)
let ov_target = ov_start + 0.632 * (ov_end - ov_start)
meas tran uv_cross when v(xmon.uv_tap)=$&uv_target rise=1
meas tran ov_cross when v(xmon.ov_tap)=$&ov_target rise=1
let uv_tau_ns = (uv_cross - 20.5e-9) * 1e9
let ov_tau_ns = (ov_cross - 20.5e-9) * 1e9
let tau_ns = max(uv_tau_ns, ov_tau_ns)
print uv_tau_ns ov_tau_ns tau_ns
.endc
.end
