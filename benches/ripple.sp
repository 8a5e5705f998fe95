ripple: PGOOD under 30 mV peak-to-peak, 1 MHz rail ripple
* ------------------------------------------------------------------------------
* ripple.sp           100 ripple cycles on a 1.00 V rail
* ------------------------------------------------------------------------------

* The ripple starts once PGOOD has asserted. Its crests and troughs land
* 2 ns after rising clock edges, when the comparators decide, and the ten
* sampled phases repeat every microsecond.

.include ../analog/monitor.spice

.param ripple_start = 1462.5n

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vrail     rail      0        sin({vrail} 15m 1meg {ripple_start} 0 0)
vrefsrc   vref_src  0        {vref}
rref      vref_src  vref     1k
vclk      clk_src   0        pulse(0 {vdd} 10n 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk      clk_src   clk_in   1k
vreset    rst_n     0        pwl(0 0 {2/fclk} 0 {2/fclk + 1n} {vdd})

* ------------------------------------------------------------------------------
* Monitor and deglitch filter
* ------------------------------------------------------------------------------
vhyst     hyst      0        0
xmon      rail  vref  clk_in  hyst  rst_n  above_uv  above_ov  clk_logic  vdd  0   monitor
cuv       above_uv   0  5f
cov       above_ov   0  5f
clogic    clk_logic  0  5f
cpgood    pgood      0  5f
cseen     clock_seen 0  5f

.model to_logic  adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 100p fall_delay = 100p)
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 100p t_fall = 100p)
.model filter    d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/deglitch_cosim.vvp"] delay = 100p)

ain       [clk_logic rst_n above_uv above_ov] [clk_d rst_n_d above_uv_d above_ov_d] to_logic
afilter   [clk_d rst_n_d above_uv_d above_ov_d] [pgood_d clock_seen_d] filter
aout      [pgood_d clock_seen_d] [pgood clock_seen] to_analog

.control
save v(pgood) v(vdd) v(xmon.uv_tap) v(xmon.uv_ref) v(xmon.ov_tap) v(xmon.ov_ref)
* The step may grow to 1 ns between edges: a 0.1 ns ceiling over 100 us tripled
* the run's CPU for the same decisions.
tran 0.1n 101.5u 0 1n
meas tran supply find v(vdd) at=1u
let half = supply / 2
meas tran first_assert when v(pgood)=$&half rise=1
let uv_gap = v(xmon.uv_tap) - v(xmon.uv_ref)
let ov_gap = v(xmon.ov_ref) - v(xmon.ov_tap)
meas tran uv_closest min uv_gap from=1.5u to=101.5u
meas tran ov_closest min ov_gap from=1.5u to=101.5u

* falling crossings of PGOOD from its first assertion on
let high = v(pgood) gt half
let count = length(high)
let later = high[1,count-1]
let earlier = high[0,count-2]
let step_time = time[1,count-1]
let falls = (earlier gt later) * (step_time gt first_assert)
let deasserts = mean(falls) * (count - 1)
let first_assert_ns = first_assert * 1e9
let uv_closest_mv = uv_closest * 1e3
let ov_closest_mv = ov_closest * 1e3
print first_assert_ns deasserts uv_closest_mv ov_closest_mv
.endc
.end
