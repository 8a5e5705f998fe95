window: PGOOD over a walk of the rail through the window
* ------------------------------------------------------------------------------
* window.sp           rail walk with the deglitch filter in the loop
* ------------------------------------------------------------------------------

* Seven levels of 20 cycles each. PGOOD is checked at the end of every cycle
* from the 12th cycle of each level on, and over whole levels where the rail
* moves inside the window (1.00 V to 0.98 V and 1.00 V to 1.02 V), where it
* must never drop.

.include ../analog/monitor.spice

* hysteresis off unless a row sets it
.param hyst = 0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vrail     rail      0        pwl(0 1.00  2000n 1.00  2010n 0.98  4000n 0.98  4010n 0.92
+                                6000n 0.92  6010n 1.00  8000n 1.00  8010n 1.02
+                                10000n 1.02 10010n 1.08 12000n 1.08 12010n 1.00)
vrefsrc   vref_src  0        {vref}
rref      vref_src  vref     1k
vclk      clk_src   0        pulse(0 {vdd} 10n 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk      clk_src   clk_in   1k
vreset    rst_n     0        pwl(0 0 {2/fclk} 0 {2/fclk + 1n} {vdd})

* ------------------------------------------------------------------------------
* Monitor and deglitch filter
* ------------------------------------------------------------------------------
vhyst     hyst      0        {hyst * vdd}
xmon      rail  vref  clk_in  hyst  rst_n  above_uv  above_ov  clk_logic  vdd  0   monitor
cuv       above_uv   0  5f
cov       above_ov   0  5f
clogic    clk_logic  0  5f
cpgood    pgood      0  5f
cseen     clock_seen 0  5f

* One threshold at vdd/2: a band would pass an unknown state, which the
* filter takes as a second clock edge.
.model to_logic  adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 100p fall_delay = 100p)
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 100p t_fall = 100p)
.model filter    d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/deglitch_cosim.vvp"] delay = 100p)

ain       [clk_logic rst_n above_uv above_ov] [clk_d rst_n_d above_uv_d above_ov_d] to_logic
afilter   [clk_d rst_n_d above_uv_d above_ov_d] [pgood_d clock_seen_d] filter
aout      [pgood_d clock_seen_d] [pgood clock_seen] to_analog

.control
save v(pgood) v(vdd)
* steps up to 1 ns between edges, as in the ripple deck
tran 0.1n 14u 0 1n
meas tran supply find v(vdd) at=1u
let half = supply / 2
compose levels values 1.00 0.98 0.92 1.00 1.02 1.08 1.00
compose expected values 1 1 0 1 1 0 1
compose first values 12 0 12 12 0 12 12
let errors = 0
let checks = 0
let level = 0
while level < 7
  let cycle = first[level]
  while cycle < 20
    let moment = level * 2u + cycle * 100n + 95n
    meas tran pgood_now find v(pgood) at=$&moment
    let wrong = abs((pgood_now gt half) - expected[level])
    let errors = errors + wrong
    let checks = checks + 1
    let cycle = cycle + 1
  end
  let rail_level = levels[level]
  let pgood_level = pgood_now gt half
  echo "walk: rail $&rail_level V, pgood $&pgood_level"
  let level = level + 1
end
print checks errors
.endc
.end
