* ------------------------------------------------------------------------------
* offset_monitor.spice    behavioural monitor with a known offset
* ------------------------------------------------------------------------------

* Test stand-in for the trip search only, never part of the IP. Each
* comparator trips at exactly offset above its reference, and moves by
* supply_gain times any supply excess over {vdd}, so the answers are known:
* UV trip (vref + offset) * 133/84, OV trip (vref + offset) * 133/76.
.param offset=3m supply_gain=0.04

.subckt monitor rail vref clk_in hyst rst_n above_uv above_ov clk_logic vdd vss

* ideal ladder
r1       rail     uv_tap   49k
r2       uv_tap   ov_tap   8k
r3       ov_tap   vss      76k

* clock and its inverse, 0.2 ns late
bclk_n   clk_n_x  vss   v = v(vdd) - v(clk_in)
rclk_n   clk_n_x  clk_n 1k
cclk_n   clk_n    vss   0.2p
bclk     clk      vss   v = u(v(clk_in) - 0.5 * v(vdd))
bclk_l   clk_logic vss  v = v(clk_n)

* input differences, offset and supply term included
buv      uv_diff  vss   v = v(uv_tap) - v(vref) - offset - supply_gain * max(v(vdd) - vdd, 0)
bov      ov_diff  vss   v = v(ov_tap) - v(vref) - offset - supply_gain * max(v(vdd) - vdd, 0)

* latch-stage outputs, 1 ns late, both high while the clock is low
buv_p    uv_p_x   vss   v = v(vdd) * (1 - v(clk) * 0.5 * (1 - tanh(v(uv_diff) / 1u)))
buv_n    uv_n_x   vss   v = v(vdd) * (1 - v(clk) * 0.5 * (1 + tanh(v(uv_diff) / 1u)))
bov_p    ov_p_x   vss   v = v(vdd) * (1 - v(clk) * 0.5 * (1 - tanh(v(ov_diff) / 1u)))
bov_n    ov_n_x   vss   v = v(vdd) * (1 - v(clk) * 0.5 * (1 + tanh(v(ov_diff) / 1u)))
ruv_p    uv_p_x   uv_outp  1k
ruv_n    uv_n_x   uv_outn  1k
rov_p    ov_p_x   ov_outp  1k
rov_n    ov_n_x   ov_outn  1k
cuv_p    uv_outp  vss   1p
cuv_n    uv_outn  vss   1p
cov_p    ov_outp  vss   1p
cov_n    ov_outn  vss   1p

* flags follow the input difference
bflag_uv above_uv vss   v = v(vdd) * 0.5 * (1 + tanh(v(uv_diff) / 1u))
bflag_ov above_ov vss   v = v(vdd) * 0.5 * (1 + tanh(v(ov_diff) / 1u))

* common sources that the search reads and restarts from, at vdd / 3
xcomp_uv vdd vss common_source
xcomp_ov vdd vss common_source

.ends monitor

.subckt common_source vdd vss
rhigh    vdd      common   2meg
rlow     common   vss      1meg
ccommon  common   vss      1f
.ends common_source
