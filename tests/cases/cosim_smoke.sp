cosim smoke test of the deglitch filter
* ------------------------------------------------------------------------------
* cosim_smoke.sp    deglitch filter through d_cosim and Icarus
* ------------------------------------------------------------------------------

* Run from a folder that holds build/deglitch_cosim.vvp (make rtl).

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* The filter clock rises at 50 ns + k x 100 ns and reset is released at 200 ns,
* so k = 2 is the first sample. above_uv drops for samples 11 to 13 and
* above_ov rises before sample 15.
vclk      clk      0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst      rst_n    0  pwl(0 0 200n 0 201n {vdd})
vuv       above_uv 0  pwl(0 {vdd} 1100n {vdd} 1101n 0 1400n 0 1401n {vdd})
vov       above_ov 0  pwl(0 0 1500n 0 1501n {vdd})

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------

.model to_logic  adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 100p fall_delay = 100p)
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} out_undef = 0.9
+                           t_rise = 100p t_fall = 100p)
.model filter    d_cosim(simulation = "ivlng" sim_args = ["build/deglitch_cosim.vvp"]
+                        delay = 100p)

ain   [clk rst_n above_uv above_ov] [clk_d rst_n_d above_uv_d above_ov_d] to_logic
adut  [clk_d rst_n_d above_uv_d above_ov_d] [pgood_d clock_seen_d] filter
aout  [pgood_d clock_seen_d] [pgood clock_seen] to_analog

cpgood      pgood      0  5f
cclock_seen clock_seen 0  5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads = 1
tran 0.1n 2200n
meas tran pgood_rise_time when v(pgood) = 0.9 rise = 1
meas tran pgood_fall_time when v(pgood) = 0.9 fall = 1
meas tran low_peak        max v(pgood) from = 5n   to = 940n
meas tran high_dip        min v(pgood) from = 960n to = 1840n
let pgood_rise = pgood_rise_time * 1e9
let pgood_fall = pgood_fall_time * 1e9
echo "pgood_rise_ns = $&pgood_rise"
echo "pgood_fall_ns = $&pgood_fall"
echo "pgood_low_max = $&low_peak"
echo "pgood_high_min = $&high_dip"
.endc

.end
