enable: PGOOD2 latency after en2 rises at ten clock phases, hysteresis on
* ------------------------------------------------------------------------------
* enable.sp           channel 2 enable latency and a short en2 low pulse
* ------------------------------------------------------------------------------

* The rail sits at 1.00 V and rail2 at level2, inside its window but within
* the hysteresis band, so a channel-2 select released on a wrong first
* decision would hold pgood2 low. en2 is low for 1.01 us before each rise and
* rises at phase 10 ns x k of the clock in case k, then stays high for 15
* cycles. After the tenth case en2 drops for 40 ns, less than a cycle. Each
* latency is counted in cycles from the en2 edge to pgood2, and pgood and
* channel 1's flags are checked at the end of every cycle once pgood has
* first risen.

.include ../analog/monitor2.spice

.param hyst = 1
.param level2 = 0.836
.csparam period = {1 / fclk}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vrail     rail      0        1.00
vrail2    rail2     0        {level2}
vrefsrc   vref_src  0        {vref}
rref      vref_src  vref     1k
vclk      clk_src   0        pulse(0 {vdd} 10n 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk      clk_src   clk_in   1k
vreset    rst_n     0        pwl(0 0 {2/fclk} 0 {2/fclk + 1n} {vdd})
vhyst     hyst      0        {hyst * vdd}

* Case k rises at 1.2 us + k x 2.51 us, 10 ns x k later in its cycle than
* case 0, and falls 1.5 us later; the pulse falls 1.535 us after the last
* rise. The edges take 10 ps: with 1 ns edges a time step rejected just after
* the filter's bridge had passed an edge handed it the edge again at an
* earlier time, and d_cosim stopped the run with a time reversal.
ven2      en2       0        pwl(0 0
+ 1200n 0 1200.01n {vdd} 2700n {vdd} 2700.01n 0
+ 3710n 0 3710.01n {vdd} 5210n {vdd} 5210.01n 0
+ 6220n 0 6220.01n {vdd} 7720n {vdd} 7720.01n 0
+ 8730n 0 8730.01n {vdd} 10230n {vdd} 10230.01n 0
+ 11240n 0 11240.01n {vdd} 12740n {vdd} 12740.01n 0
+ 13750n 0 13750.01n {vdd} 15250n {vdd} 15250.01n 0
+ 16260n 0 16260.01n {vdd} 17760n {vdd} 17760.01n 0
+ 18770n 0 18770.01n {vdd} 20270n {vdd} 20270.01n 0
+ 21280n 0 21280.01n {vdd} 22780n {vdd} 22780.01n 0
+ 23790n 0 23790.01n {vdd} 25325n {vdd} 25325.01n 0 25365n 0 25365.01n {vdd})

* ------------------------------------------------------------------------------
* Monitor and filter
* ------------------------------------------------------------------------------
xmon      rail  rail2  vref  clk_in  hyst  rst_n  en2  rst2_n  above_uv  above_ov
+         above_uv2  above_ov2  clk2  clk_logic  vdd  0   monitor2
cuv       above_uv   0  5f
cov       above_ov   0  5f
cuv2      above_uv2  0  5f
cov2      above_ov2  0  5f
cclk2     clk2       0  5f
clogic    clk_logic  0  5f
cpgood    pgood      0  5f
cpgood2   pgood2     0  5f
creset2   rst2_n     0  5f
cseen     clock_seen 0  5f

.model to_logic  adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 100p fall_delay = 100p)
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 100p t_fall = 100p)
.model filter    d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/filter2_cosim.vvp"] delay = 100p)

ain       [clk_logic rst_n en2 clk2 above_uv above_ov above_uv2 above_ov2]
+         [clk_d rst_n_d en2_d clk2_d above_uv_d above_ov_d above_uv2_d above_ov2_d] to_logic
afilter   [clk_d rst_n_d en2_d clk2_d above_uv_d above_ov_d above_uv2_d above_ov2_d]
+         [pgood_d pgood2_d rst2_n_d clock_seen_d] filter
aout      [pgood_d pgood2_d rst2_n_d clock_seen_d] [pgood pgood2 rst2_n clock_seen] to_analog

.control
save v(pgood) v(pgood2) v(above_uv) v(above_ov) v(vdd)
tran 0.1n 27.2u 0 1n
meas tran supply find v(vdd) at=1u
let half = supply / 2

* Latency of each rise in cycles, from the first saved point with pgood2
* high inside the case's high time. A case whose pgood2 never rose reads its
* whole high time, 15 cycles.
let high2 = v(pgood2) gt half
let enable_cycles = 0
let case = 0
while case < 10
  let rise = 1200n + case * 2510n
  let inside = (time ge rise) * (time le rise + 1499n) * high2
  let first_up = vecmin(time + 1 - inside)
  let latency = min(first_up - rise, 1500n) / period
  echo "enable: case $&case, en2 rises at $&rise s, pgood2 after $&latency cycles"
  let enable_cycles = max(enable_cycles, latency)
  let case = case + 1
end

* Short low pulse: pgood2 either stays high or comes back, counted from the
* pulse's end; one that never comes back reads the rest of the run.
let after = time ge 25325n
let dip = vecmin(v(pgood2) + 10 * (1 - after))
let low_at = vecmin(time + 1 - after * (1 - high2))
let back_at = vecmin(time + 1 - (time gt low_at) * high2)
let pulse_cycles = (dip lt half) * (min(back_at, 27.2u) - 25365n) / period

* Channel 1 from PGOOD's first rise to the end: PGOOD, above_uv and above_ov
* at the end of every cycle, against 1, 1 and 0
meas tran pgood_first when v(pgood)=$&half rise=1
let channel1_upsets = 0
let cycle = ceil(pgood_first / period)
while cycle < 271
  let moment = cycle * period + 95n
  meas tran pgood_now find v(pgood) at=$&moment
  meas tran uv_now find v(above_uv) at=$&moment
  meas tran ov_now find v(above_ov) at=$&moment
  let channel1_upsets = channel1_upsets + (pgood_now lt half) + (uv_now lt half) + (ov_now gt half)
  let cycle = cycle + 1
end
print enable_cycles pulse_cycles channel1_upsets
.endc
.end
