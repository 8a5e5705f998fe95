# samara-watch

samara-watch is a power-good window monitor for a 1.0 V buck rail on SKY130.
PGOOD is asserted while the rail lies between 0.95 V and 1.05 V, and each
trip point must stay within 2.5% untrimmed over corners and mismatch. The
comparators share a noisy 1.8 V supply with switching logic, so the circuit
is built to turn every supply and clock disturbance into a common-mode one.

The monitor is clocked at 10 MHz. A res_high_po ladder divides the rail onto
two taps, each equal to the 0.6 V reference exactly at its trip point. Two
double-tail dynamic comparators compare the taps with the reference at every
rising clock edge. The reference reaches them through a replica of the
ladder, so both inputs of a comparator see the same impedance. Each
comparator input is sampled onto its own hold capacitor, and the switches
open just before the comparator's tails turn on and close again after its
reset. The kick of the input pairs therefore lands on isolated nodes and
never reaches the ladder, the reference pin or the other comparator.
Cross-coupled NAND latches hold each decision, and a deglitch filter in
SystemVerilog turns the two flags into PGOOD.

With the hyst pin high, a comparator whose flag shows the rail outside the
window samples the ladder node one unit inward, so the rail must come back
past a return threshold (0.96145 V or 1.03636 V) before the flag changes
again. The trip points themselves do not move. While the filter's rst_n is
low the comparators stay on the trip nodes, so the first decisions after
power-up set every flag from the trip points. With hyst low the monitor is
the specified one, and every locked row is judged in that state.

A second top level, `monitor2`, adds a channel on rail2, a 0.8 V rail from a
second buck converter, with the window 0.76 V to 0.84 V, the same 2.5% trip
accuracy and the same hysteresis mode. Channel 2 is built from channel 1's
cells with its own 133-unit ladder and replica, and shares vref, clk_in,
vdd and the clock buffer's front end with channel 1. With en2 low its
comparator clock stops and its ladder's foot opens, so rail2 carries only
leakage. After en2 rises the filter discards channel 2's first three gated
decisions before its selects and its own filter leave reset. `monitor`
stays the specified monitor and every locked row is judged on it;
`monitor2` is judged by the project's own rows.

## 1 Block diagram

```
 rail --49u--+-- uv_tap --1u--+-- uv_return --6u--+-- ov_return --1u--+-- ov_tap --76u-- vss   divider
 vref --49u--+-- uv_ref --1u--+-- (return)  --6u--+-- (return)  --1u--+-- ov_ref --76u-- vref  replica

 trip --P(select_n)--+                              P: select pair, static between decisions
                     +-- node --S(sample)--+-- held --> comparator input
 return --P(select)--+                     C 0.11 pF      S: sampling switch

 uv_tap/uv_return --> uv_inp -+
 uv_ref/ref return -> uv_inn -+--> comparator --> sr_latch --> above_uv ---+--> deglitch --> PGOOD
 ov_tap/ov_return --> ov_inp -+                                            |
 ov_ref/ref return -> ov_inn -+--> comparator --> sr_latch --> above_ov ---+
 hyst, rst_n, above_uv_n --> select --> uv_select        (tap and replica alike)
 hyst, rst_n, above_ov   --> select --> ov_select
 clk_in --> clock_buffer --> clk, clk_n (comparator pulse), sample (switches),
                             clk_logic (deglitch)
```

`monitor2` adds channel 2 and a gated clock for each channel:

```
 rail2 --28u--+-- uv_tap --1u--+-- uv_return --8u--+-- ov_return --1u--+-- ov_tap --95u-- foot(en2) -- vss
 vref  --28u--+-- uv_ref --1u--+-- (return)  --8u--+-- (return)  --1u--+-- ov_ref --95u-- foot(on)  -- vref

 clk_in --> clock_front --+--> pulse_n, sample --> enable_latch(vdd) + clock_gate --> clk, clk_n, sample (channel 1)
                          +--> pulse_n, sample --> enable_latch(en2) + clock_gate --> clk2, clk2_n, sample2 (channel 2)
                          +--> clk_logic
 filter2: clk2 --> enable sequence --> rst2_n (channel 2's filter and selects) ; pgood, pgood2
```

The unit resistor (u) is one res_high_po device of the kit's characterised
1.41 um width, 8.62 um long (model sky130_fd_pr__res_high_po_1p41), and
each unit is its own instance so that it draws its own mismatch. The
`current` bench at tt draws 3.32 uA from the 1.00 V rail, so a unit is
about 2.26 kohm there and the ladder 301 kohm. The tap ratios are exact:
84/133 = 0.6/0.95 and 76/133 = 0.6/1.05, and the return nodes give
0.6 x 133/83 = 0.96145 V and 0.6 x 133/77 = 1.03636 V.

Each comparator input (analog/sampler.spice) picks its trip or return node
through a select pair that sits ahead of the sampling switch. The select
only moves with a flag, and a flag only moves while the comparator decides,
when the sampling switch is open, so the held node never sees two ladder
nodes at once. The select is hyst and rst_n and not above_uv for UV, and hyst
and rst_n and above_ov for OV (analog/select.spice), and one select drives
the tap and the replica side of its comparator.

The clock buffer turns each rising edge of clk_in into a comparator pulse of
10.2 ns at tt (7.4 ns at fast, 16.1 ns at slow), timed by one RC section of
the kit's resistor and MIM capacitor, whose node a PMOS precharges while
clk_in is low, so that the first edge after vdd arrives gives a pulse too.
The sampling phase falls just before the pulse and rises once the
comparator's reset has finished, so the switches stay open 12.1 ns a cycle
at tt and 18.9 ns at slow (extracted, scratch deck, design notes 10.1).
clk_logic still rises at the falling edge of clk_in. clk_in must stay high
for at least 20 ns and low for at least 30 ns, a duty of 20% to 70% at 10
MHz, and rst_n must be held low for at least two rising edges of clk_in
after power-up or a clock restart, because the first decision after a long
pause comes out inverted at slow (design notes 7.3). rst_n must also stay
low until vref has settled at 0.6 V: with hyst = 1 a flag decided against a
low reference holds itself inside a hysteresis band until the next reset.

## 2 Pins

The analog top level is the subcircuit `monitor` in analog/monitor.spice.
The deglitch filter is rtl/deglitch.sv.

| Pin | Direction | Description |
|---|---|---|
| rail | in | monitored 1.0 V rail, loaded by the 133-unit ladder, about 300 kohm |
| vref | in | 0.6 V reference, source impedance 1 kohm or less |
| hyst | in | static mode pin at vdd levels; 1 turns on hysteresis, 0 gives the specified monitor |
| rst_n | in | the filter's reset, active low; while low the comparators sample the trip nodes |
| clk_in | in | 10 MHz sample clock, 0 V to vdd |
| above_uv | out | 1 while the rail is above the UV trip point; with hyst = 1, once cleared it sets again only above the UV return threshold |
| above_ov | out | 1 while the rail is above the OV trip point; with hyst = 1, once set it clears again only below the OV return threshold |
| clk_logic | out | filter clock, rises at the falling edge of clk_in |
| vdd, vss | supply | 1.62 V to 1.98 V |
| pgood (filter) | out | asserted after 8 in-window samples, deasserted after 4 out-of-window samples, 0 in reset |

`monitor2` in analog/monitor2.spice has `monitor`'s pins and the pins below.
Its filter is rtl/filter2.sv, two instances of the deglitch filter and the
enable sequence.

| Pin | Direction | Description |
|---|---|---|
| rail2 | in | monitored 0.8 V rail, loaded by its 133-unit ladder (about 360 kohm at tt) while en2 = 1 |
| en2 | in | 1 runs channel 2; 0 stops its clock (clk2 low, clk2_n and sample2 high) and opens its ladder's foot |
| rst2_n | in (from the filter) | channel 2's reset: low while rst_n or en2 is low and until the fourth gated decision after en2 rises; holds channel 2's selects on the trip nodes |
| above_uv2, above_ov2 | out | channel 2's flags, as above_uv and above_ov |
| clk2 | out | channel 2's gated comparator pulse, which the filter counts |
| pgood2 (filter) | out | channel 2's PGOOD, same counts, 0 while rst2_n is low |

## 3 Results

The comparator is drawn (layout/comparator.py) and every bench of the
whole monitor simulates its extracted netlist (capacitance only). The other
blocks, the input network with its select and sampling switches among them,
are simulated from their schematics with estimated wire loads, as signoff's
notes of the run say. Figures marked extracted below come from that mix.
Unless named otherwise, the figures are from `signoff run
signoff/samara_watch.toml` in CI on a clean clone of commit 41b2942, with
hyst = 0 for every locked row and 20 mismatch samples at each corner for the
trip rows. Corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, passives
high), fast (ff, 1.98 V, 125 C, passives low). The run ended SIGNOFF PASS.
The stretch decision time, which gates nothing, is missed at slow and stays
listed in signoff/pending.

| Figure | Limit | Result | Worst at | Netlist | Status |
|---|---|---|---|---|---|
| UV trip error, mean -/+ 3 sigma | -/+2.5% | -1.31% to +1.25% at tt, -1.26% to +1.21% at slow, -1.49% to +1.44% at fast | fast | extracted | met |
| OV trip error, mean -/+ 3 sigma | -/+2.5% | -1.03% to +1.27% at tt, -1.04% to +1.26% at slow, -1.05% to +1.44% at fast | fast | extracted | met |
| UV / OV trip error, mean -/+ 3 sigma, 200 samples at slow (`make mismatch-200 MISMATCH_CORNER=slow`, commit f9fbdb6) | -/+2.5% | UV -1.50% to +1.58%, OV -1.44% to +1.51% | slow | extracted | met |
| UV supply shift, worst edge position (edge positions of design notes 10.2; trip bench on the CI seed in a scratch copy of the tree with them) | -/+5 mV | 0.15 mV of either sign at tt, -0.30 mV at slow, 0.30 mV of either sign at fast | slow, fast | extracted | met |
| OV supply shift, worst edge position (same run) | -/+5 mV | 0.10 mV of either sign at tt and slow, 0.30 mV of either sign at fast | fast | extracted | met |
| UV / OV supply shift, 200 samples at slow (same run) | -/+5 mV | worst -0.30 mV on both sides, none above 0.7 mV (1.69 mV before, commit 9ce1215) | slow | extracted | met |
| decision time, 1 mV overdrive | 10 ns | 2.80 ns at tt, 7.29 ns at slow, 1.92 ns at fast | slow | extracted | met |
| decision time, stretch | 5 ns | 7.29 ns at slow | slow | extracted | missed (stretch), pending |
| decision time with clk_in high 20 ns / low 30 ns (own rows) | 10 ns | 7.29 / 7.29 ns at slow | slow | extracted | met |
| lowest level of outp, outn and tail over a cycle (own row) | -0.2 V | -0.045 V at tt, -0.048 V at slow, -0.033 V at fast | slow | extracted | met |
| highest level above vdd, same nodes (own row) | 0.2 V | 0.072 V at tt, 0.056 V at slow, 0.078 V at fast | fast | extracted | met |
| tap time constant, clock held low (later held input) | 50 ns | 30.9 ns at tt, 39.5 ns at slow, 24.8 ns at fast | slow | extracted | met |
| clocked tap lag (own row) | 50 ns | 28.9 ns at tt, 39.4 ns at slow, 22.7 ns at fast | slow | extracted | met |
| window walk errors | 0 | 0 at tt, slow and fast | | extracted | met |
| UV / OV deassert latency | 6 cycles | 5.26 / 5.29 at tt; worst 5.36 (OV, slow) | slow | extracted | met |
| UV / OV reassert latency | 12 cycles | 9.26 / 9.29 at tt; worst 9.36 (OV, slow) | slow | extracted | met |
| ripple deasserts, 30 mV at 1 MHz | 0 | 0 at tt, slow and fast | | extracted | met |
| analog current | 12 uA | 11.03 uA | tt | extracted | met |
| kick residue, UV / OV, 1 ns before the tenth decision (own rows) | -/+2 mV | 0.003 / 0.062 mV at tt; worst 0.038 / 0.100 mV | fast | extracted | met |
| decision gap, UV / OV, first 2 ns of the tenth decision (own rows) | -/+2 mV | 0.003 / 0.059 mV at tt; worst 0.038 / 0.092 mV | fast | extracted | met |
| UV model minus transistor trip point, nominal (`model` bench) | -/+2 mV | -0.00 mV at tt, -0.07 mV at slow, +0.10 mV at fast | fast | model against extracted | met |
| OV model minus transistor trip point, nominal | -/+2 mV | -0.08 mV at tt, -0.08 mV at slow, +0.03 mV at fast | tt, slow | model against extracted | met |
| comparator input-referred noise, estimate from .noise | 300 uV (stretch) | 126 uV at tt, 91 uV at slow, 170 uV at fast | fast | model | met (stretch) |
| input-network noise at each comparator (kT/C of both held inputs) | | 227 uV at tt, 187 uV at slow, 273 uV at fast | fast | model | reported |
| vref-pin disturbance, peak to peak (`kick` bench) | | 0.31 mV at tt, 0.05 mV at slow, 0.77 mV at fast | fast | extracted | reported |
| ladder tap swing, peak to peak (`kick` bench) | | 31 mV at tt, 8 mV at slow, 69 mV at fast | fast | extracted | reported |
| rail source peak current | | 3.6 uA at tt, 3.2 uA at slow, 3.9 uA at fast | fast | extracted | reported |
| hyst = 1: UV return threshold against 0.96145 V (own row, nominal sample, `returns` bench) | -/+2.5% | +0.000% at tt, +0.000% at slow, +0.017% at fast | fast | extracted | met |
| hyst = 1: OV return threshold against 1.03636 V (own row) | -/+2.5% | +0.000% at tt, -0.000% at slow, +0.015% at fast | fast | extracted | met |
| hyst = 1: UV / OV hysteresis width against 11.446 / 13.636 mV (own rows) | -/+10% | UV -0.67% at every corner; OV -0.58% at tt, +0.58% at slow, -0.57% at fast | | extracted | met |
| hyst = 1: PGOOD after power-up, rail at 1.045 V and 0.955 V, latch states forced (own row, `powerup` bench) | 12 cycles | 9.61 at tt, slow and fast | | extracted | met |
| hyst = 1: power-ups from a dead supply that end without PGOOD, vdd arriving 0, 1 and 3 ns before a rising clk_in edge, two-edge reset, rail inside the OV band (own rows powerup_ramp and powerup_ramp_mismatch, `ramp` bench) | 0 | 0 at slow with high and with low passives (rail 1.045 V); 0 at tt on 4 mismatch samples (rail 6 mV below each sample's own OV trip); PGOOD 7.91 cycles after rst_n | | extracted | met |
| hyst = 1: UV / OV deassert and reassert latency at slow (own rows) | 6 / 12 cycles | UV 5.31 / 9.44, OV 5.36 / 9.49 | slow | extracted | met |
| hyst = 1: window walk errors at tt (own row) | 0 | 0 | | extracted | met |
| filter flow: violations (`flow` bench, sky130hd) | 0 | 0 | | flow | met |
| filter setup / hold slack, slow and fast Liberty, 5% derate, clk_in duty 20% to 70% | >= 0 | setup 2.80 ns (slow), hold 0.21 ns (fast), two-channel filter | | flow | met |
| comparator area (comparator.area_um2) | | 606 um2 | | layout | |
| comparator DRC, LVS, decision row (`signoff run signoff/comparator.toml`) | 0 errors, match, 10 ns | DRC clean, LVS match, 7.29 ns at slow | slow | extracted | SIGNOFF PASS |
| `monitor2`: channel 2 UV / OV trip error against 0.76 / 0.84 V, nominal sample, both channels running (own rows, joint search `trip2`) | -/+2.5% | -0.010% / -0.009% at tt | | extracted | met |
| `monitor2`: channel 2 UV / OV supply shift at rail2 (own rows) | -/+4 mV | +0.08 / -0.08 mV at tt | | extracted | met |
| `monitor2`: channel 1's trip shift with channel 2 running, against en2 = 0, larger side (own row) | -/+0.5 mV | 0.00 mV at tt (within the search's 0.2 mV step) | | extracted | met |
| `monitor2`: channel 2 UV / OV return threshold against 0.76731 / 0.83125 V (own rows, `returns2`) | -/+2.5% | -0.000% / -0.015% at tt | | extracted | met |
| `monitor2`: channel 2 UV / OV hysteresis width against 7.308 / 8.750 mV (own rows) | -/+10% | +0.85% / -0.74% at tt | | extracted | met |
| `monitor2`: channel 2 tap time constant (own row, `taps2`) | 50 ns | 37.6 ns at slow | slow | extracted | met |
| `monitor2`: current from vdd, rail and rail2, en2 = 0 / en2 = 1 (own rows, `current2`) | 12 / 21 uA | 11.66 / 20.35 uA at tt | | extracted | met |
| `monitor2` clock cells: channel-2 pulses shorter than 90% of a full one, en2 stepped across both clk_in edges in 50 ps steps (own row, `clock_gate`) | 0 | 0 at tt, slow and fast (404 cycles each) | | schematic | met |
| `monitor2` clock cells: `monitor`'s clock delay minus channel 1's (own row) | -/+50 ps | 27.9 ps at tt, 7.1 ps at slow, 23.0 ps at fast | tt | schematic | met |
| `monitor2`: en2 rising to PGOOD2, ten phases, hyst = 1, rail2 at 0.836 / 0.764 V (own row, `enable`) | 13 cycles | 10.51 to 11.41 cycles at slow, both levels | slow | extracted | met |
| `monitor2`: 40 ns en2 low pulse to PGOOD2 high again (own row) | 13 cycles | 10.96 cycles at slow (the sequence restarts) | slow | extracted | met |
| `monitor2`: PGOOD or a channel-1 flag out of place while en2 moves (own row) | 0 | 0 at slow | | extracted | met |
| `monitor2`: wrong PGOOD or PGOOD2 states over both rails' walks and rail2 at 0 V, hyst = 0 (own row, `window2`) | 0 | 0 at tt | | extracted | met |
| two-channel filter: cocotb benches (deglitch and filter2), failures and reset unknowns | 0 | 0, 0 | | RTL | met |
| `monitor2` beyond CI (`make channel2-record`, commit 763fe79, doc/channel2_record.rst): channel 2 trip error on 20 samples at fast; supply shift; channel 1 shift; latencies at slow | 2.5%, 4 mV, 0.5 mV, 6 / 12 cycles | UV2 -1.50% to +1.66%, OV2 -1.75% to +1.68%; 0.28 mV; 0.195 mV; 5.11 / 9.11 cycles | fast, slow | extracted | met |
| CPU time of one trip sample, of the model bench | | trip 56.9 s mean at tt, 55.0 s at slow, 48.5 s at fast (each step from the running state, design notes 9.1); joint trip search on `monitor2` 227 s at tt; model 277 s at tt, 278 s at slow, 251 s at fast; ramp bench 42 s at slow and 30 s to 37 s a sample at tt (CI of commit 41b2942); on the slower host of commit 920d8f6's CI, inside CI, trip 103.9 / 103.4 / 102.3 s, joint search 436 s, model 394 / 356 / 361 s, and a trip sample alone 61 s at tt (design notes 9.10); on the edge positions of design notes 10.2, trip 65.7 / 62.5 / 57.1 s (CI of commit 08613fb) | | extracted | |

doc/datasheet.rst gives these figures as a datasheet, corner by corner, with
the curves of trip error, decision time and PGOOD against the rail, the noise
estimates and the area.

The sampled inputs keep the input pairs' kick off the ladder while the
comparators decide. What reaches the ladder, the vref pin and the rail
source is the common-mode charge that the held inputs keep after each
reset (0.8 mV at slow to 92 mV at fast on each held input), handed to the
ladder and the replica alike when the switches close. A buck reference
shared with the monitor sees the vref swing given above (`kick` bench, last
five of ten cycles at either rail level), against 12.7 mV at fast before
the inputs were sampled.

Supply rejection was checked beyond the CI seed as well. The search reads
the fourth decision of each step, because the first decision after the
operating point kicks the ladders far harder than the later ones and a third
decision still read it at slow (design notes 8). On a second fixed draw
(`--seed 2`, 20 samples a corner, the regenerated edge positions, design
notes 10.2, extracted) the worst supply shift is 0.30 mV at tt and slow and
0.50 mV at fast, and the trip error stays within -1.62% to +1.78%. Over 200 samples at slow no shift exceeds 0.30 mV,
against 1.69 mV on commit 9ce1215 with the third decision read
(doc/design_review.rst section 11).

The corners were also crossed outside CI (fast and hot at low supply, slow
and hot at high supply, and the passives against the transistors, `make
crossings`, commit f9fbdb6). doc/crossings.rst records every figure. The
decision, taps, kick, current and window benches meet every row there,
hyst = 1 included, except the stretch decision time (7.17 ns at ss, 1.62 V,
-40 C with passives low).

![Comparator layout](doc/comparator_layout.png)

doc/comparator_layout.png is drawn from build/layout/comparator.gds by
layout/plot.py (`make layout-plot`). The input pair is the tall block at the
top, in its own n-well with its n-tap ring and a p-tap guard ring, and the
latch stage lies below it.

## 4 Sign-off

The project is judged by `signoff`, the sign-off tool that the project needs
and that is installed on the design machines (`signoff help`). Only a run
whose last line reads SIGNOFF PASS is signed off. There are two
configurations: signoff/samara_watch.toml holds the whole monitor and every
row of the specification, and signoff/comparator.toml holds the drawn
comparator alone with its DRC, LVS and decision-time row. Both end
SIGNOFF PASS today. Whatever is not met yet, rows and parts not built
included, is listed with its reason in signoff/pending, and CI prints that
list. Today it holds the missed stretch decision time and the project's CI
budget of CPU time, missed by the last CI run (section 5). Every part of the
specification is built; the drawing of the whole two-rail monitor comes
next.

## 5 Use

Two commands do all the set-up on a fresh machine with the tools of the
design machines (ngspice 45, Icarus 13, Magic, Netgen, KLayout's Python
module, Yosys and OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, signoff,
the SKY130 PDK under $PDK_ROOT):

| Command | What it does |
|---|---|
| `make` | builds the filter's Icarus image and the comparator's GDS, and runs the main job, the window walk of the whole monitor at typical, printing PGOOD against the rail |
| `make test` | installs the Python packages (requirements.txt), runs the pytest suite and then `signoff run` on both configurations, and prints signoff/pending |

`.ci/run` installs what CI needs and calls `make test`. On a clean clone of
commit 41b2942, with an empty HOME and ../shared beside it, it took 31 min
18 s on 8 cores and 177.5 CPU minutes (10531 s user and 120 s system),
against a budget of 180, so a 2-core machine of this speed needs about 90
minutes. The figure follows the host: commit 6efc095's tree took 142.7 CPU
minutes on the host of its run, and on a slower host the same tree (a clean
clone of commit 920d8f6) took 49 min 24 s and 301.5 CPU minutes, where the
whole-monitor sign-off alone with two workers (`signoff run
signoff/samara_watch.toml -j 2`) took 212.2 CPU minutes and 110 min 53 s.
On the edge positions regenerated after the precharge (design notes 10.2)
the trip samples take longer: CI on a clean clone of commit 08613fb took
189.3 CPU minutes (11229 s user and 127 s system) and 34 min 20 s, over the
budget, so it stays open in signoff/pending (design notes 9.10); a 2-core
machine of this speed would need about 95 minutes. Most of it goes to the
60 trip samples (53 s each on average in the run of commit 41b2942), the
model bench (13.4 CPU minutes over its three corners), the step, window and
ripple runs, and `monitor2`'s rows (the enable rows at slow, channel 2's
returns and the joint trip
search). While designing, one bench is run at one corner with
`signoff sim signoff/samara_watch.toml BENCH --corner tt`. Longer runs stay
outside CI and are recorded in doc/:

| Command | What it does |
|---|---|
| `make layout`, `make layout-plot` | draws build/layout/comparator.gds, and its picture |
| `make model` | the trip model at tt (`signoff sim`), with the transistor trip search it is compared with |
| `make flow` | the two-channel filter through the stock OpenROAD flow, timed at slow and fast |
| `make plots` | the datasheet's curves from the last `signoff run` in build/signoff (doc/plots.py), and the layout picture |
| `make crossings` | decision, taps, kick, current and window at the four crossings of the ranges (doc/crossings.rst) |
| `make mismatch-200` | the trip bench on 200 mismatch samples at fast (MISMATCH_CORNER=tt or slow for another corner), about 6 CPU hours (doc/design_review.rst, design notes 8.3) |
| `make -j3 edge-sweep` | the supply-edge positions of the trip search (trip/edge_positions.toml) |
| `make channel2-record` | channel 2 beyond CI (record/channel2.toml): the joint trip search on 20 samples at fast and on the nominal sample at slow and fast, channel 2's returns at slow and fast and its latencies at slow; writes doc/channel2_record.rst (doc/channel2_record.py) |

## 6 Files

| Path | Content |
|---|---|
| analog/ | leaf blocks, one subcircuit a file; monitor.spice joins them into `monitor` (with `clock_buffer`, the front end and the ungated final stage) and monitor2.spice into `monitor2` (with `clock_tree`, the front end and a latched enable and gated final stage a channel); divider.py types out each channel's ladder (divider.spice, divider2.spice with its foot switch) and replica with the four comparator inputs (hold_network.spice, hold_network2.spice); sampler.spice is one comparator input (select pair, sampling switch, hold capacitor) and select.spice the hysteresis select beside each latch |
| layout/ | the comparator's layout script and the script of its picture |
| benches/ | ngspice decks: decision, taps, kick, current, window, ripple on `monitor`; taps2, current2, window2, enable and step2 on `monitor2`; clock_gate on the clock cells alone |
| trip/ | trip-point search and supply-shift search (command bench `trip`), and the joint search of both channels of `monitor2` (joint.py, command bench `trip2`) |
| model/ | trip model, its block benches and noise estimates (command bench `model`) |
| flow/ | the two-channel filter's OpenROAD flow script, its settings and SDC (command bench `flow`) |
| latency/ | PGOOD latency after rail steps, five clock phases (command bench `step`) |
| hysteresis/ | trip and return thresholds with hysteresis on (command benches `returns`, and `returns2` for channel 2), power-up with the latches forced (command bench `powerup`) and from a dead supply (command bench `ramp`) |
| rtl/ | deglitch filter, the two-channel filter with channel 2's enable sequence, their d_cosim wrappers and cocotb benches |
| record/ | configuration of the channel-2 record, outside CI |
| signoff/ | both configurations, the locked limits and the list of open items |
| crossings/ | configuration of the crossings, outside CI |
| tests/ | pytest suite, test cases and planted faults |
| doc/ | datasheet and its curves (plots.py), design notes, the design review table, the crossings, the channel-2 record and the layout picture |
