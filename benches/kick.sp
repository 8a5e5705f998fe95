kick: kickback residue on the comparator inputs
* ------------------------------------------------------------------------------
* kick.sp             tap minus reference before the tenth decision
* ------------------------------------------------------------------------------

* The rail sits at each trip point in turn, so tap and reference are equal at
* DC and whatever difference is left 1 ns before the tenth rising clock edge
* is kickback that the replica ladder has not cancelled. At 0.95 V the OV
* comparator decides hard, so its own kick reaches uv_tap through the middle
* resistor as well.

.include ../analog/monitor.spice

.param rail_level = 0.95

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vrail     rail      0        {rail_level * vref / 0.6}
vrefsrc   vref_src  0        {vref}
rref      vref_src  vref     1k
vclk      clk_src   0        pulse(0 {vdd} 10n 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk      clk_src   clk_in   1k

* ------------------------------------------------------------------------------
* Monitor and loads
* ------------------------------------------------------------------------------
xmon      rail  vref  clk_in  above_uv  above_ov  clk_logic  vdd  0   monitor
cuv       above_uv   0  5f
cov       above_ov   0  5f
clogic    clk_logic  0  5f

.control
save v(xmon.uv_tap) v(xmon.uv_ref) v(xmon.ov_tap) v(xmon.ov_ref)
tran 0.1n 912n
let uv_gap = v(xmon.uv_tap) - v(xmon.uv_ref)
meas tran uv_difference find uv_gap at=909.5n
let uv_residue_mv = uv_difference * 1e3
print uv_residue_mv
alterparam rail_level = 1.05
reset
tran 0.1n 912n
let ov_gap = v(xmon.ov_tap) - v(xmon.ov_ref)
meas tran ov_difference find ov_gap at=909.5n
let ov_residue_mv = ov_difference * 1e3
print ov_residue_mv
.endc
.end
