current2: analog supply current of the two-rail monitor
* ------------------------------------------------------------------------------
* current2.sp         average current from vdd, rail and rail2
* ------------------------------------------------------------------------------

.include ../analog/monitor2.spice

* channel 2 enabled unless a row sets it
.param en2 = 1

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vrail     rail      0        {vrail}
vrail2    rail2     0        {0.8 * vrail}
vrefsrc   vref_src  0        {vref}
rref      vref_src  vref     1k
vclk      clk_src   0        pulse(0 {vdd} 10n 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk      clk_src   clk_in   1k

* ------------------------------------------------------------------------------
* Monitor and loads
* ------------------------------------------------------------------------------
vhyst     hyst      0        0
vreset    rst_n     0        {vdd}
ven2      en2       0        {en2 * vdd}
vreset2   rst2_n    0        {en2 * vdd}
xmon      rail  rail2  vref  clk_in  hyst  rst_n  en2  rst2_n  above_uv  above_ov
+         above_uv2  above_ov2  clk2  clk_logic  vdd  0   monitor2
cuv       above_uv   0  5f
cov       above_ov   0  5f
cuv2      above_uv2  0  5f
cov2      above_ov2  0  5f
cclk2     clk2       0  5f
clogic    clk_logic  0  5f

* 20 settling cycles, then 20 measured cycles
.control
save i(vsupply) i(vrail) i(vrail2)
tran 0.1n 4u
meas tran supply_avg avg i(vsupply) from=2u to=4u
meas tran rail_avg   avg i(vrail)   from=2u to=4u
meas tran rail2_avg  avg i(vrail2)  from=2u to=4u
let supply_ua = -supply_avg * 1e6
let rail_ua   = -rail_avg * 1e6
let rail2_ua  = -rail2_avg * 1e6
let total_ua  = supply_ua + rail_ua + rail2_ua
print supply_ua rail_ua rail2_ua total_ua
.endc
.end
