kick: kickback residue on the comparator inputs
* ------------------------------------------------------------------------------
* kick.sp             tap minus reference before the tenth decision
* ------------------------------------------------------------------------------

* The rail sits at each trip point in turn, so the comparator's two held
* inputs are equal at DC, and whatever difference is left 1 ns before the
* tenth rising clock edge is kickback that neither the sampling switches nor
* the replica ladder has kept out. At 0.95 V the OV comparator decides hard,
* so any of its kick that leaks onto the ladder reaches uv_tap as well.

* The mean of the same difference over the first 2 ns of the tenth decision
* is what the comparator integrates while its inputs are held, and must be
* as small.

* The held inputs rise with the kick while the switches are open and fall
* back when the tails turn off. How far each returns to its sampled value,
* read where the sampling phase crosses 40% of vdd in the ninth cycle, is
* printed as uv_return_mv (tap side) and uv_return_gap_uv (tap minus
* reference), and likewise for OV.

* The same runs give the disturbance that the monitor sends back to its
* sources over the last five cycles at either rail level: the vref pin's
* peak-to-peak swing behind its 1 kohm, the ladder taps' swing, and the
* largest current that the rail source delivers or takes.

.include ../analog/monitor.spice

.param rail_level = 0.95
.csparam supply = {vdd}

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
vhyst     hyst      0        0
vreset    rst_n     0        {vdd}
xmon      rail  vref  clk_in  hyst  rst_n  above_uv  above_ov  clk_logic  vdd  0   monitor
cuv       above_uv   0  5f
cov       above_ov   0  5f
clogic    clk_logic  0  5f

.control
save v(xmon.uv_inp) v(xmon.uv_inn) v(xmon.ov_inp) v(xmon.ov_inn) v(xmon.uv_tap) v(xmon.ov_tap) v(xmon.sample) v(vref) i(vrail)

tran 0.1n 913n
let uv_gap = v(xmon.uv_inp) - v(xmon.uv_inn)
meas tran uv_difference find uv_gap at=909.5n
meas tran uv_held_gap   avg uv_gap from=910.5n to=912.5n
let closing = 0.4 * supply
meas tran uv_open      when v(xmon.sample)=$&closing fall=1 from=800n
meas tran uv_close     when v(xmon.sample)=$&closing rise=1 from=800n
meas tran uv_tap_open  find v(xmon.uv_inp) at=$&uv_open
meas tran uv_tap_close find v(xmon.uv_inp) at=$&uv_close
meas tran uv_gap_open  find uv_gap at=$&uv_open
meas tran uv_gap_close find uv_gap at=$&uv_close
meas tran vref_low_uv   min v(vref)   from=410n
meas tran vref_high_uv  max v(vref)   from=410n
meas tran rail_draw_uv  min i(vrail)  from=410n
meas tran rail_sink_uv  max i(vrail)  from=410n
meas tran uv_tap_low    min v(xmon.uv_tap)  from=410n
meas tran uv_tap_high   max v(xmon.uv_tap)  from=410n
let uv_residue_mv = uv_difference * 1e3
let uv_decision_gap_mv = uv_held_gap * 1e3
let uv_return_mv = 1e3 * (uv_tap_close - uv_tap_open)
let uv_return_gap_uv = 1e6 * (uv_gap_close - uv_gap_open)
print uv_residue_mv uv_decision_gap_mv uv_return_mv uv_return_gap_uv
* vectors of this run are gone after the reset, so keep them as variables
set uv_disturbance = ( $&vref_low_uv $&vref_high_uv $&rail_draw_uv $&rail_sink_uv $&uv_tap_low $&uv_tap_high )

* reset drops the save list, so it is given again
alterparam rail_level = 1.05
reset
save v(xmon.uv_inp) v(xmon.uv_inn) v(xmon.ov_inp) v(xmon.ov_inn) v(xmon.uv_tap) v(xmon.ov_tap) v(xmon.sample) v(vref) i(vrail)
tran 0.1n 913n
let ov_gap = v(xmon.ov_inp) - v(xmon.ov_inn)
meas tran ov_difference find ov_gap at=909.5n
meas tran ov_held_gap   avg ov_gap from=910.5n to=912.5n
let closing = 0.4 * supply
meas tran ov_open      when v(xmon.sample)=$&closing fall=1 from=800n
meas tran ov_close     when v(xmon.sample)=$&closing rise=1 from=800n
meas tran ov_tap_open  find v(xmon.ov_inp) at=$&ov_open
meas tran ov_tap_close find v(xmon.ov_inp) at=$&ov_close
meas tran ov_gap_open  find ov_gap at=$&ov_open
meas tran ov_gap_close find ov_gap at=$&ov_close
meas tran vref_low_ov   min v(vref)   from=410n
meas tran vref_high_ov  max v(vref)   from=410n
meas tran rail_draw_ov  min i(vrail)  from=410n
meas tran rail_sink_ov  max i(vrail)  from=410n
meas tran ov_tap_low    min v(xmon.ov_tap)  from=410n
meas tran ov_tap_high   max v(xmon.ov_tap)  from=410n
let ov_residue_mv = ov_difference * 1e3
let ov_decision_gap_mv = ov_held_gap * 1e3
let ov_return_mv = 1e3 * (ov_tap_close - ov_tap_open)
let ov_return_gap_uv = 1e6 * (ov_gap_close - ov_gap_open)
print ov_residue_mv ov_decision_gap_mv ov_return_mv ov_return_gap_uv

* vref pin and rail source over the last five cycles of both runs
let vref_pp_uv = $uv_disturbance[2] - $uv_disturbance[1]
let vref_pp_ov = vref_high_ov - vref_low_ov
let vref_pp_mv = 1e3 * vref_pp_uv
if vref_pp_ov > vref_pp_uv
  let vref_pp_mv = 1e3 * vref_pp_ov
end
let uv_tap_pp_mv = 1e3 * ($uv_disturbance[6] - $uv_disturbance[5])
let ov_tap_pp_mv = 1e3 * (ov_tap_high - ov_tap_low)
print uv_tap_pp_mv ov_tap_pp_mv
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
