* ------------------------------------------------------------------------------
* ideal_cells.spice       ideal leaf cells with a known trip point
* ------------------------------------------------------------------------------

* Test stand-in for the block benches only, never part of the IP. The cells
* keep the real names and ports. The comparator draws no input current and
* flips at exactly offset + supply_gain * (v(vdd) - vdd), and the held inputs
* keep their sampled values, so the answers are known: trip
* (vref + offset + supply_gain * dV) * 133/84 and * 133/76, no kick.
.param offset=3m supply_gain=0.04

* ------------------------------------------------------------------------------
* Ladder and replica
* ------------------------------------------------------------------------------

.subckt divider rail uv_tap uv_return ov_return ov_tap vss
r1       rail     uv_tap   49k
r2       uv_tap   uv_return 1k
r3       uv_return ov_return 6k
r4       ov_return ov_tap  1k
r5       ov_tap   vss      76k
.ends divider

* The selects are left unused: the held inputs always follow the trip nodes.
.subckt hold_network uv_tap uv_return ov_return ov_tap vref uv_ref ov_ref sample
+ uv_select uv_select_n ov_select ov_select_n uv_inp uv_inn ov_inp ov_inn vss
r1       vref     uv_ref   49k
r2       uv_ref   ov_ref   8k
r3       ov_ref   vref     76k
* Sampling switches as B-source conductances, 100 ohm closed. ngspice's own
* switch (S) is open in .ac and .noise whatever its control, and would leave
* the held inputs floating in the network noise run.
buv_inp  uv_tap   uv_inp   i = (v(uv_tap) - v(uv_inp)) * closed(v(sample))
buv_inn  uv_ref   uv_inn   i = (v(uv_ref) - v(uv_inn)) * closed(v(sample))
bov_inp  ov_tap   ov_inp   i = (v(ov_tap) - v(ov_inp)) * closed(v(sample))
bov_inn  ov_ref   ov_inn   i = (v(ov_ref) - v(ov_inn)) * closed(v(sample))
cuv_inp  uv_inp   vss      0.12p
cuv_inn  uv_inn   vss      0.12p
cov_inp  ov_inp   vss      0.12p
cov_inn  ov_inn   vss      0.12p
.ends hold_network

* ------------------------------------------------------------------------------
* Select, ideal NAND3 and inverter
* ------------------------------------------------------------------------------

.subckt select hyst rst_n flag select select_n vdd vss
bselect  select   vss   v = v(vdd) * u(v(hyst) - 0.5 * v(vdd)) * u(v(rst_n) - 0.5 * v(vdd)) * u(v(flag) - 0.5 * v(vdd))
bselectn select_n vss   v = v(vdd) - v(select)
.ends select

.func closed(gate) {0.5 * (1 + tanh((gate - 0.9) / 0.02)) / 100 + 1e-12}

* ------------------------------------------------------------------------------
* Clock buffer: 6.9 ns pulse, switches open for 12 ns
* ------------------------------------------------------------------------------

* The pulse ends when the delayed copy of clk_in crosses half supply
* (RC ln 2) and the switches close again at 0.7 of the supply (RC ln 3.3).
* sample has no RC, so it opens 0.2 ns ahead of clk.
.subckt clock_front clk_in pulse_n sample clk_logic vdd vss
bfirst   first    vss   v = v(vdd) * 0.5 * (1 + tanh((v(clk_in) - 0.5 * v(vdd)) / 0.02))
rdelay   first    delayed  10k
cdelay   delayed  vss   1p
bpulse   pulse_n  vss   v = v(vdd) - v(first) * 0.5 * (1 - tanh((v(delayed) - 0.5 * v(vdd)) / 0.02))
bsample  sample   vss   v = v(vdd) - v(first) * 0.5 * (1 - tanh((v(delayed) - 0.7 * v(vdd)) / 0.02))
blogic   clk_logic vss  v = v(vdd) - v(first)
.ends clock_front

.subckt clock_stage pulse_n clk clk_n vdd vss
bclk     clk_x    vss   v = v(vdd) - v(pulse_n)
bclk_n   clk_n_x  vss   v = v(pulse_n)
rclk     clk_x    clk   1k
rclk_n   clk_n_x  clk_n 1k
cclk     clk      vss   0.2p
cclk_n   clk_n    vss   0.2p
.ends clock_stage

* ------------------------------------------------------------------------------
* Comparator, outputs 1 ns late, both high while clk is low
* ------------------------------------------------------------------------------

.subckt comparator inp inn clk clk_n outp outn vdd vss
bdiff    diff     vss   v = v(inp) - v(inn) - offset - supply_gain * (v(vdd) - vdd)
bgate    gate     vss   v = 0.5 * (1 + tanh((v(clk) - 0.5 * v(vdd)) / 0.02))
bint_p   int_p    vss   v = 0.5 * v(vdd) * v(gate)
bint_n   int_n    vss   v = 0.5 * v(vdd) * v(gate)
bp       outp_x   vss   v = v(vdd) * (1 - v(gate) * 0.5 * (1 - tanh(v(diff) / 1u)))
bn       outn_x   vss   v = v(vdd) * (1 - v(gate) * 0.5 * (1 + tanh(v(diff) / 1u)))
rp       outp_x   outp  1k
rn       outn_x   outn  1k
cp       outp     vss   1p
cn       outn     vss   1p

* level-1 input stage, for the noise estimate only: it takes no part in the
* decision. The tail gives 1.8 uA, so each side has gm = 42.4 uS and the
* pair 22.8 nV/sqrt(Hz) at its input, differential.
mtail    common   clk_n    vdd      vdd      ptail  w=2u  l=10u
mstage_p int_p    inp      common   common   ppair  w=20u l=1u
mstage_n int_n    inn      common   common   ppair  w=20u l=1u
.ends comparator

.model ptail pmos level=1 vto=-1.2 kp=50u
.model ppair pmos level=1 vto=-0.4 kp=50u

* ------------------------------------------------------------------------------
* Latch, cross-coupled NAND
* ------------------------------------------------------------------------------

.subckt sr_latch set_n reset_n q q_n vdd vss
bq       q_x      vss   v = v(vdd) * (1 - 0.25 * (1 + tanh((v(set_n) - 0.5 * v(vdd)) / 0.02))
+                                        * (1 + tanh((v(q_n) - 0.5 * v(vdd)) / 0.02)))
bq_n     q_n_x    vss   v = v(vdd) * (1 - 0.25 * (1 + tanh((v(reset_n) - 0.5 * v(vdd)) / 0.02))
+                                        * (1 + tanh((v(q) - 0.5 * v(vdd)) / 0.02)))
rq       q_x      q     1k
rq_n     q_n_x    q_n   1k
cq       q        vss   0.1p
cq_n     q_n      vss   0.1p
.ends sr_latch
