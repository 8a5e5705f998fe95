step2: channel 2 PGOOD2 latency after rail2 steps, four clock phases
* ------------------------------------------------------------------------------
* step2.sp            PGOOD2 latency after 100 ns rail2 steps
* ------------------------------------------------------------------------------

* rail2 steps from 0.80 V to 0.72 V, back, to 0.88 V and back, 1.5 us apart,
* in four runs of these steps 25 ns apart in the clock phase. Each latency is
* counted in cycles from the start of its ramp to PGOOD2 crossing vdd/2.

.include ../analog/monitor2.spice

.param hyst = 0
.csparam period = {1 / fclk}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vrail     rail      0        1.00
vrail2    rail2     0        pwl(0 0.80  2000n 0.80 2100n 0.72  3500n 0.72 3600n 0.80  5000n 0.80 5100n 0.88
+                                6500n 0.88 6600n 0.80  8525n 0.80 8625n 0.72  10025n 0.72 10125n 0.80  11525n 0.80 11625n 0.88
+                                13025n 0.88 13125n 0.80  15050n 0.80 15150n 0.72  16550n 0.72 16650n 0.80  18050n 0.80 18150n 0.88
+                                19550n 0.88 19650n 0.80  21575n 0.80 21675n 0.72  23075n 0.72 23175n 0.80  24575n 0.80 24675n 0.88
+                                26075n 0.88 26175n 0.80)
vrefsrc   vref_src  0        {vref}
rref      vref_src  vref     1k
vclk      clk_src   0        pulse(0 {vdd} 10n 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk      clk_src   clk_in   1k
vreset    rst_n     0        pwl(0 0 {2/fclk} 0 {2/fclk + 1n} {vdd})
ven2      en2       0        {vdd}
vhyst     hyst      0        {hyst * vdd}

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
save v(pgood2) v(vdd)
tran 0.1n 27.6u 0 1n
meas tran supply find v(vdd) at=1u
let half = supply / 2
let high2 = v(pgood2) gt half

* A step whose PGOOD2 never moves reads 15 cycles.
compose offsets values 0 1500n 3000n 4500n
compose falls   values 1 0 1 0
let uv2_deassert_cycles = 0
let uv2_reassert_cycles = 0
let ov2_deassert_cycles = 0
let ov2_reassert_cycles = 0
let event = 0
while event < 4
  let worst = 0
  let phase = 0
  while phase < 4
    let start = 2000n + phase * 6525n + offsets[event]
    let wanted = falls[event] * (1 - high2) + (1 - falls[event]) * high2
    let moved = vecmin(time + 1 - (time ge start) * (time le start + 1500n) * wanted)
    let worst = max(worst, min(moved - start, 1500n) / period)
    let phase = phase + 1
  end
  if event eq 0
    let uv2_deassert_cycles = worst
  end
  if event eq 1
    let uv2_reassert_cycles = worst
  end
  if event eq 2
    let ov2_deassert_cycles = worst
  end
  if event eq 3
    let ov2_reassert_cycles = worst
  end
  let event = event + 1
end
print uv2_deassert_cycles uv2_reassert_cycles ov2_deassert_cycles ov2_reassert_cycles
.endc
.end
