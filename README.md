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
ladder with the same hold capacitors, so both inputs of a comparator see the
same impedance and the kick of the input pair recovers identically on both.
Cross-coupled NAND latches hold each decision, and a deglitch filter in
SystemVerilog turns the two flags into PGOOD.

## 1 Block diagram

```
 rail --49u--+-- uv_tap --8u--+-- ov_tap --76u-- vss       divider, 133 res_high_po units
             C                C                            hold capacitors, 0.12 pF
 vref --49u--+-- uv_ref --8u--+-- ov_ref --76u-- vref      replica ladder, no DC current
             C                C

 uv_tap, uv_ref --> comparator (inp, inn) --> sr_latch --> above_uv --+
 ov_tap, ov_ref --> comparator (inp, inn) --> sr_latch --> above_ov --+--> deglitch --> PGOOD
 clk_in --> clock_buffer --> clk, clk_n (comparators), clk_logic (deglitch)
```

The unit resistor (u) is one res_high_po device of 1 um by 5.8 um, and each
unit is its own instance so that it draws its own mismatch. The `current`
bench at tt draws 3.32 uA from the 1.00 V rail (schematic, `signoff run`),
so a unit is about 2.26 kohm there and the ladder 301 kohm. The tap ratios are exact: 84/133 = 0.6/0.95 and
76/133 = 0.6/1.05.

## 2 Pins

The analog top level is the subcircuit `monitor` in analog/monitor.spice.
The deglitch filter is rtl/deglitch.sv.

| Pin | Direction | Description |
|---|---|---|
| rail | in | monitored 1.0 V rail, loaded by the 133-unit ladder, about 300 kohm |
| vref | in | 0.6 V reference, source impedance 1 kohm or less |
| clk_in | in | 10 MHz sample clock, 0 V to vdd |
| above_uv | out | 1 while the rail is above the UV trip point |
| above_ov | out | 1 while the rail is above the OV trip point |
| clk_logic | out | filter clock, rises at the falling edge of clk_in |
| vdd, vss | supply | 1.62 V to 1.98 V |
| pgood (filter) | out | asserted after 8 in-window samples, deasserted after 4 out-of-window samples, 0 in reset |

## 3 Results

Figures from `signoff run signoff/samara_watch.toml` on commit 4bea57a
(20 mismatch samples at each corner for the trip rows), and the nominal trip
points from `signoff sim signoff/samara_watch.toml trip --corner tt
--samples 0`. All are schematic figures: nothing is drawn or extracted yet.
Corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, passives high), fast
(ff, 1.98 V, 125 C, passives low). The run ended SIGNOFF FAIL only because
the own row ov_kick_residue is missed; it is now listed in signoff/pending,
with the rows of the parts not built yet.

| Figure | Limit | Result | Where | Status |
|---|---|---|---|---|
| UV trip error, nominal | | -0.16% (0.94852 V) | tt | |
| OV trip error, nominal | | -0.11% (1.04883 V) | tt | |
| UV trip error, mean -/+ 3 sigma | -/+2.5% | -1.60% to +1.43% at tt; worst -1.87% | fast | met |
| OV trip error, mean -/+ 3 sigma | -/+2.5% | -1.47% to +1.31% at tt; worst -1.61% | fast | met |
| UV supply shift, worst edge position | -/+5 mV | -0.31 mV at tt; worst 0.44 mV | slow | met |
| OV supply shift, worst edge position | -/+5 mV | 0.31 mV at tt; worst -0.69 mV | slow | met |
| decision time, 1 mV overdrive | 10 ns (stretch 5 ns) | 2.03 ns at tt; worst 4.60 ns | slow | met, stretch met |
| tap time constant (later tap) | 50 ns | 26.3 ns at tt; worst 33.1 ns | slow | met |
| window walk errors | 0 | 0 | tt, slow, fast | met |
| UV / OV deassert latency | 6 cycles | 5.21 / 5.23 at tt; worst 5.26 / 5.30 | slow | met |
| UV / OV reassert latency | 12 cycles | 9.11 / 9.11 at tt; worst 9.12 / 9.12 | slow | met |
| ripple deasserts, 30 mV at 1 MHz | 0 | 0 (closest approach 16.4 mV at tt) | tt, slow, fast | met |
| analog current | 12 uA | 9.12 uA | tt | met |
| deglitch bench failures, reset unknowns | 0 | 0, 0 | Icarus | met |
| kick residue, UV (own row) | -/+2 mV | 0.17 mV at tt; worst 0.99 mV | fast | met |
| kick residue, OV (own row) | -/+2 mV | 1.58 mV at tt; worst 2.11 mV | fast | missed, pending |
| CPU time of one trip sample | | 122 s mean at tt | tt | |
| model agreement, noise | -/+2 mV, 300 uV | not built | | pending |
| filter flow: violations, slack | 0, >= 0 | not built | | pending |

## 4 Sign-off

The project is judged by `signoff`, the sign-off tool that the project needs
and that is installed on the design machines (`signoff help`). Only a run
whose last line reads SIGNOFF PASS is signed off. Today the run ends SIGNOFF
OPEN: every item that fails is listed, with its reason, in signoff/pending,
and CI prints that list.

## 5 Use

Two commands do all the set-up on a fresh machine with the tools of the
design machines (ngspice 45, Icarus 13, signoff, the SKY130 PDK under
$PDK_ROOT):

| Command | What it does |
|---|---|
| `make` | builds the filter's Icarus image and runs the main job, the window walk of the whole monitor at typical, printing PGOOD against the rail |
| `make test` | installs the Python packages (requirements.txt), runs the pytest suite and then `signoff run signoff/samara_watch.toml`, and prints signoff/pending |

`.ci/run` installs what CI needs and calls `make test`. While designing, one
bench is run at one corner with
`signoff sim signoff/samara_watch.toml BENCH --corner tt`.

## 6 Files

| Path | Content |
|---|---|
| analog/ | leaf blocks, one subcircuit a file, and monitor.spice, which joins them; divider.py types out divider.spice and hold_network.spice |
| benches/ | ngspice decks: decision, taps, kick, current, window, ripple |
| trip/ | trip-point search and supply-shift search (command bench `trip`) |
| latency/ | PGOOD latency after rail steps, five clock phases (command bench `step`) |
| rtl/ | deglitch filter, its d_cosim wrapper and its cocotb bench |
| signoff/ | configuration, locked limits and the list of open items |
| tests/ | pytest suite, test cases and planted faults |
| doc/ | design notes and the design review table |
