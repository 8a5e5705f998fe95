current: analog supply current of the monitor
* ------------------------------------------------------------------------------
* current.sp          average current from vdd and the rail
* ------------------------------------------------------------------------------

.include ../analog/monitor.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vrail     rail      0        {vrail}
vrefsrc   vref_src  0        {vref}
rref      vref_src  vref     1k
vclk      clk_src   0        pulse(0 {vdd} 10n 1n 1n {0.5/fclk - 1n} {1/fclk})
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

* 20 settling cycles, then 20 measured cycles
.control
save i(vsupply) i(vrail)
tran 0.1n 4u
meas tran supply_avg avg i(vsupply) from=2u to=4u
meas tran rail_avg   avg i(vrail)   from=2u to=4u
let supply_ua = -supply_avg * 1e6
let rail_ua   = -rail_avg * 1e6
let total_ua  = supply_ua + rail_ua
print supply_ua rail_ua total_ua
.endc
.end
