cosim smoke test of the two-channel filter
* ------------------------------------------------------------------------------
* filter2_cosim_smoke.sp    two-channel filter through d_cosim and Icarus
* ------------------------------------------------------------------------------

* Run from a folder that holds build/filter2_cosim.vvp (make rtl).

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* clk_in rises at k x 100 ns, so the filter clock rises at 50 ns + k x 100 ns
* and channel 2's gated pulse runs from 1 ns to 10 ns after each clk_in edge
* that finds en2 high. rst_n is released at 155 ns, so k = 2 is the first
* sample. en2 rises at 230 ns and falls at 1720 ns, which gates the pulses of
* k = 3 to 17. Both channels stay in the window.
vclk      clk       0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
vclk2     clk2      0  pulse(0 {vdd} 301n 1n 1n 8n 100n 15)
vrst      rst_n     0  pwl(0 0 155n 0 156n {vdd})
ven2      en2       0  pwl(0 0 230n 0 231n {vdd} 1720n {vdd} 1721n 0)
vuv       above_uv  0  dc {vdd}
vov       above_ov  0  dc 0
vuv2      above_uv2 0  dc {vdd}
vov2      above_ov2 0  dc 0

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------

.model to_logic  adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 100p fall_delay = 100p)
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} out_undef = 0.9
+                           t_rise = 100p t_fall = 100p)
.model filter    d_cosim(simulation = "ivlng" sim_args = ["build/filter2_cosim.vvp"]
+                        delay = 100p)

ain   [clk rst_n en2 clk2 above_uv above_ov above_uv2 above_ov2]
+     [clk_d rst_n_d en2_d clk2_d above_uv_d above_ov_d above_uv2_d above_ov2_d] to_logic
adut  [clk_d rst_n_d en2_d clk2_d above_uv_d above_ov_d above_uv2_d above_ov2_d]
+     [pgood_d pgood2_d rst2_n_d clock_seen_d] filter
aout  [pgood_d pgood2_d rst2_n_d clock_seen_d] [pgood pgood2 rst2_n clock_seen] to_analog

cpgood      pgood      0  5f
cpgood2     pgood2     0  5f
crst2_n     rst2_n     0  5f
cclock_seen clock_seen 0  5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads = 1
tran 0.1n 2200n
meas tran pgood_rise_time   when v(pgood) = 0.9 rise = 1
meas tran rst2_n_rise_time  when v(rst2_n) = 0.9 rise = 1
meas tran rst2_n_fall_time  when v(rst2_n) = 0.9 fall = 1
meas tran pgood2_rise_time  when v(pgood2) = 0.9 rise = 1
meas tran pgood2_fall_time  when v(pgood2) = 0.9 fall = 1
meas tran pgood2_low_peak   max v(pgood2) from = 5n   to = 1340n
meas tran pgood_high_dip    min v(pgood)  from = 960n to = 2200n
let pgood_rise  = pgood_rise_time * 1e9
let rst2_n_rise = rst2_n_rise_time * 1e9
let rst2_n_fall = rst2_n_fall_time * 1e9
let pgood2_rise = pgood2_rise_time * 1e9
let pgood2_fall = pgood2_fall_time * 1e9
echo "pgood_rise_ns = $&pgood_rise"
echo "rst2_n_rise_ns = $&rst2_n_rise"
echo "rst2_n_fall_ns = $&rst2_n_fall"
echo "pgood2_rise_ns = $&pgood2_rise"
echo "pgood2_fall_ns = $&pgood2_fall"
echo "pgood2_low_max = $&pgood2_low_peak"
echo "pgood_high_min = $&pgood_high_dip"
.endc

.end
