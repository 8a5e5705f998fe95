kick: kickback residue on the comparator inputs
* ------------------------------------------------------------------------------
* kick.sp             tap minus reference before the tenth decision
* ------------------------------------------------------------------------------

* The rail sits at each trip point in turn, so tap and reference are equal at
* DC and whatever difference is left 1 ns before the tenth rising clock edge
* is kickback that the replica ladder has not cancelled. At 0.95 V the OV
* comparator decides hard, so its own kick reaches uv_tap through the middle
* resistor as well.

* The same runs give the disturbance that the monitor sends back to its
* sources: the vref pin's peak-to-peak swing behind its 1 kohm, and the
* largest current that the rail source delivers or takes, over the last
* five cycles at either rail level.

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
save v(xmon.uv_tap) v(xmon.uv_ref) v(xmon.ov_tap) v(xmon.ov_ref) v(vref) i(vrail)

tran 0.1n 912n
let uv_gap = v(xmon.uv_tap) - v(xmon.uv_ref)
meas tran uv_difference find uv_gap at=909.5n
meas tran vref_low_uv   min v(vref)   from=410n
meas tran vref_high_uv  max v(vref)   from=410n
meas tran rail_draw_uv  min i(vrail)  from=410n
meas tran rail_sink_uv  max i(vrail)  from=410n
let uv_residue_mv = uv_difference * 1e3
print uv_residue_mv
* vectors of this run are gone after the reset, so keep them as variables
set uv_disturbance = ( $&vref_low_uv $&vref_high_uv $&rail_draw_uv $&rail_sink_uv )

* reset drops the save list, so it is given again
alterparam rail_level = 1.05
reset
save v(xmon.uv_tap) v(xmon.uv_ref) v(xmon.ov_tap) v(xmon.ov_ref) v(vref) i(vrail)
tran 0.1n 912n
let ov_gap = v(xmon.ov_tap) - v(xmon.ov_ref)
meas tran ov_difference find ov_gap at=909.5n
meas tran vref_low_ov   min v(vref)   from=410n
meas tran vref_high_ov  max v(vref)   from=410n
meas tran rail_draw_ov  min i(vrail)  from=410n
meas tran rail_sink_ov  max i(vrail)  from=410n
let ov_residue_mv = ov_difference * 1e3
print ov_residue_mv

* vref pin and rail source over the last five cycles of both runs
let vref_pp_uv = $uv_disturbance[2] - $uv_disturbance[1]
let vref_pp_ov = vref_high_ov - vref_low_ov
let vref_pp_mv = 1e3 * vref_pp_uv
if vref_pp_ov > vref_pp_uv
  let vref_pp_mv = 1e3 * vref_pp_ov
end
let peaks = vector(4)
let peaks[0] = -$uv_disturbance[3]
let peaks[1] = $uv_disturbance[4]
let peaks[2] = -rail_draw_ov
let peaks[3] = rail_sink_ov
let rail_peak_ua = 1e6 * maximum(peaks)
print vref_pp_mv
print rail_peak_ua
.endc
.end
