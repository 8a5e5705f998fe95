window2: PGOOD and PGOOD2 over a walk of both rails through their windows
* ------------------------------------------------------------------------------
* window2.sp          two-rail walk with the two-channel filter in the loop
* ------------------------------------------------------------------------------

* Thirteen levels of 16 cycles each. The rail walks its window with rail2 at
* 0.80 V, then rail2 walks its own with the rail at 1.00 V, then rail2 drops
* to 0 V with en2 still high. PGOOD and PGOOD2 are checked at the end of
* every cycle from the 13th cycle of each level on, and over whole levels
* where a rail moves inside its window, where neither may drop.

.include ../analog/monitor2.spice

.param hyst = 0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vrail     rail      0        pwl(0 1.00  1600n 1.00  1610n 0.98  3200n 0.98  3210n 0.92
+                                4800n 0.92  4810n 1.00  6400n 1.00  6410n 1.02
+                                8000n 1.02  8010n 1.08  9600n 1.08  9610n 1.00)
vrail2    rail2     0        pwl(0 0.80  11200n 0.80  11210n 0.784 12800n 0.784 12810n 0.736
+                                14400n 0.736 14410n 0.80  16000n 0.80  16010n 0.816
+                                17600n 0.816 17610n 0.864 19200n 0.864 19210n 0)
vrefsrc   vref_src  0        {vref}
rref      vref_src  vref     1k
vclk      clk_src   0        pulse(0 {vdd} 10n 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk      clk_src   clk_in   1k
vreset    rst_n     0        pwl(0 0 {2/fclk} 0 {2/fclk + 1n} {vdd})
ven2      en2       0        {vdd}

* ------------------------------------------------------------------------------
* Monitor and filter
* ------------------------------------------------------------------------------
vhyst     hyst      0        {hyst * vdd}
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

* One threshold at vdd/2: a band would pass an unknown state, which the
* filter takes as a second clock edge.
.model to_logic  adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 100p fall_delay = 100p)
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} t_rise = 100p t_fall = 100p)
.model filter    d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/filter2_cosim.vvp"] delay = 100p)

ain       [clk_logic rst_n en2 clk2 above_uv above_ov above_uv2 above_ov2]
+         [clk_d rst_n_d en2_d clk2_d above_uv_d above_ov_d above_uv2_d above_ov2_d] to_logic
afilter   [clk_d rst_n_d en2_d clk2_d above_uv_d above_ov_d above_uv2_d above_ov2_d]
+         [pgood_d pgood2_d rst2_n_d clock_seen_d] filter
aout      [pgood_d pgood2_d rst2_n_d clock_seen_d] [pgood pgood2 rst2_n clock_seen] to_analog

.control
save v(pgood) v(pgood2) v(vdd)
tran 0.1n 20.8u 0 1n
meas tran supply find v(vdd) at=1u
let half = supply / 2
compose rails  values 1.00 0.98 0.92 1.00 1.02 1.08 1.00 1.00 1.00 1.00 1.00 1.00 1.00
compose rails2 values 0.80 0.80 0.80 0.80 0.80 0.80 0.80 0.784 0.736 0.80 0.816 0.864 0.00
compose expected  values 1 1 0 1 1 0 1 1 1 1 1 1 1
compose expected2 values 1 1 1 1 1 1 1 1 0 1 1 0 0
compose first  values 12 0 12 12 0 12 12 0 12 12 0 12 12
let errors = 0
let checks = 0
let level = 0
while level < 13
  let cycle = first[level]
  while cycle < 16
    let moment = level * 1.6u + cycle * 100n + 95n
    meas tran pgood_now find v(pgood) at=$&moment
    meas tran pgood2_now find v(pgood2) at=$&moment
    let wrong = abs((pgood_now gt half) - expected[level]) + abs((pgood2_now gt half) - expected2[level])
    let errors = errors + wrong
    let checks = checks + 2
    let cycle = cycle + 1
  end
  let rail_level = rails[level]
  let rail2_level = rails2[level]
  let pgood_level = pgood_now gt half
  let pgood2_level = pgood2_now gt half
  echo "walk: rail $&rail_level V, rail2 $&rail2_level V, pgood $&pgood_level, pgood2 $&pgood2_level"
  let level = level + 1
end
print checks errors
.endc
.end
