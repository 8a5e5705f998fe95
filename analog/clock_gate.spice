* ------------------------------------------------------------------------------
* clock_gate.spice      one channel's comparator clocks and sampling phase
* ------------------------------------------------------------------------------

* While enabled is low the channel rests as between decisions: clk low, clk_n
* high and sample high.
.subckt clock_gate pulse_n sample_in enabled enabled_n clk clk_n sample vdd vss

* ------------------------------------------------------------------------------
* Gated split stage, in place of the split inverter
* ------------------------------------------------------------------------------

* The enable device sits at vdd and stays on while the channel runs, so the
* node between the pull-ups is already charged when the pulse starts. Both
* channels' NOR inputs load the shared pulse_n, so the stages below are
* widened to keep the clock edges within 50 ps of monitor's buffer.
xsplit_pe   split_a  enabled_n vdd     vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=3.36 as=0.9744 ad=0.9744 ps=7.3    pd=7.3    $ four times the pulse device, little series resistance
xsplit_pp   second   pulse_n  split_a  vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=1.26 as=0.3654 ad=0.3654 ps=3.1    pd=3.1    $ 1.5 x the split inverter's, for the stack and the shared pulse_n
xsplit_np   second   pulse_n  vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum
xsplit_ne   second   enabled_n vss     vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum

* ------------------------------------------------------------------------------
* True clock, two more inverters
* ------------------------------------------------------------------------------

xtrue_n     third    second   vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.64 as=0.1856 ad=0.1856 ps=1.86   pd=1.86   $ above minimum, clk delay within 50 ps of monitor's
xtrue_p     third    second   vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ balanced with xtrue_n
xclk_n      clk      third    vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ two latch tails and 10 fF of route
xclk_p      clk      third    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=2.52 as=0.7308 ad=0.7308 ps=5.62   pd=5.62   $ 1.5 x monitor's, clk delay within 50 ps of monitor's

* ------------------------------------------------------------------------------
* Complement clock, pass gate and one inverter
* ------------------------------------------------------------------------------

xpass_n     delayed  vdd      second   vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ sized for the skew
xpass_p     delayed  vss      second   vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ sized for the skew
xclkb_n     clk_n    delayed  vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=1.26 as=0.3654 ad=0.3654 ps=3.1    pd=3.1    $ 1.5 x monitor's, clk_n delay within 50 ps of monitor's
xclkb_p     clk_n    delayed  vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=1.68 as=0.4872 ad=0.4872 ps=4.26   pd=4.26   $ balanced with xclkb_n

* ------------------------------------------------------------------------------
* Sampling phase, held high while disabled
* ------------------------------------------------------------------------------

xopen_n     opened   sample_in vss     vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum
xopen_p     opened   sample_in vdd     vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ rise opens the switches
xsample_no  sample   opened   sample_a vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.1218 ps=2.26   pd=0.71   $ four switches and 10 fF of route
xsample_ne  sample_a enabled  vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.84 as=0.1218 ad=0.2436 ps=0.71   pd=2.26   $ matches xsample_no
xsample_po  sample   opened   vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26
xsample_pe  sample   enabled  vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum, holds sample while disabled

* ------------------------------------------------------------------------------
* Estimated wire loads, 1 fF per 10 um of route
* ------------------------------------------------------------------------------

cwire_second  second   vss    1f       $ to both branches, 10 um
cwire_third   third    vss    0.5f     $ 5 um
cwire_delayed delayed  vss    0.5f     $ 5 um
cwire_opened  opened   vss    0.5f     $ 5 um

.ends clock_gate
