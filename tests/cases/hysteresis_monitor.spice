* ------------------------------------------------------------------------------
* hysteresis_monitor.spice    behavioural monitor with hysteresis
* ------------------------------------------------------------------------------

* Test stand-in for the return search and the power-up bench, never part of
* the IP. Each comparator trips at exactly offset above its reference, and
* with hyst and rst_n high a flag that shows the rail outside the window moves
* its comparator to the node one unit inward, so the answers are known:
* UV trip (vref + offset) * 133/84, UV return (vref + offset) * 133/83,
* OV trip (vref + offset) * 133/76, OV return (vref + offset) * 133/77.
* The held inputs track through a switch while clk_in is low, with time
* constant lag, and hold while it is high. The flags and their complements
* (above_uv_n, above_ov_n, as in the monitor) are written while clk_in is
* high and hold their charge while it is low, so .ic can set them.
.param offset=3m lag=10n

.subckt monitor rail vref clk_in hyst rst_n above_uv above_ov clk_logic vdd vss

* ------------------------------------------------------------------------------
* Ladder, 133 units of 1k
* ------------------------------------------------------------------------------
r1       rail       uv_tap     49k
r2       uv_tap     uv_return  1k
r3       uv_return  ov_return  6k
r4       ov_return  ov_tap     1k
r5       ov_tap     vss        76k

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
bclk_n   clk_n      vss   v = v(vdd) - v(clk_in)
bclk_l   clk_logic  vss   v = v(clk_n)

* ------------------------------------------------------------------------------
* Selects and picked nodes
* ------------------------------------------------------------------------------
buv_sel  uv_select  vss   v = v(vdd) * 0.125 * (1 + tanh((v(hyst) - 0.5 * v(vdd)) / 10m))
+                         * (1 + tanh((v(rst_n) - 0.5 * v(vdd)) / 10m)) * (1 - tanh((v(above_uv) - 0.5 * v(vdd)) / 10m))
bov_sel  ov_select  vss   v = v(vdd) * 0.125 * (1 + tanh((v(hyst) - 0.5 * v(vdd)) / 10m))
+                         * (1 + tanh((v(rst_n) - 0.5 * v(vdd)) / 10m)) * (1 + tanh((v(above_ov) - 0.5 * v(vdd)) / 10m))
buv_pick uv_node    vss   v = v(uv_tap) + (v(uv_return) - v(uv_tap)) * 0.5 * (1 + tanh((v(uv_select) - 0.5 * v(vdd)) / 10m))
bov_pick ov_node    vss   v = v(ov_tap) + (v(ov_return) - v(ov_tap)) * 0.5 * (1 + tanh((v(ov_select) - 0.5 * v(vdd)) / 10m))

* ------------------------------------------------------------------------------
* Held inputs
* ------------------------------------------------------------------------------
suv_p    uv_node    uv_inp   clk_n  vss  track
suv_n    vref       uv_inn   clk_n  vss  track
sov_p    ov_node    ov_inp   clk_n  vss  track
sov_n    vref       ov_inn   clk_n  vss  track
chold_uv_p  uv_inp  vss   1p
chold_uv_n  uv_inn  vss   1p
chold_ov_p  ov_inp  vss   1p
chold_ov_n  ov_inn  vss   1p

* ------------------------------------------------------------------------------
* Decisions and flags
* ------------------------------------------------------------------------------
buv_dec  uv_decision vss  v = v(vdd) * 0.5 * (1 + tanh((v(uv_inp) - v(uv_inn) - offset) / 1u))
bov_dec  ov_decision vss  v = v(vdd) * 0.5 * (1 + tanh((v(ov_inp) - v(ov_inn) - offset) / 1u))
buv_decn uv_decision_n vss  v = v(vdd) - v(uv_decision)
bov_decn ov_decision_n vss  v = v(vdd) - v(ov_decision)
suv_f    uv_decision   above_uv    clk_in  vss  write
suv_fn   uv_decision_n above_uv_n  clk_in  vss  write
sov_f    ov_decision   above_ov    clk_in  vss  write
sov_fn   ov_decision_n above_ov_n  clk_in  vss  write
cflag_uv  above_uv   vss  1p
cflag_uvn above_uv_n vss  1p
cflag_ov  above_ov   vss  1p
cflag_ovn above_ov_n vss  1p

.model track sw(vt = {vdd / 2} vh = 0 ron = {lag / 1p} roff = 1e12)
.model write sw(vt = {vdd / 2} vh = 0 ron = 1k roff = 1e12)

.ends monitor
