* ------------------------------------------------------------------------------
* comparator.spice    double-tail dynamic comparator
* ------------------------------------------------------------------------------

.subckt comparator inp inn clk clk_n outp outn vdd vss

* ------------------------------------------------------------------------------
* Integrating stage
* ------------------------------------------------------------------------------

* clocked tail
* Kept weak on purpose. A stronger tail pushes the pair into strong inversion
* at the fast corner, where the integration then outruns the latch stage, and
* more of the latch stage's supply response reaches the input.
xtail1      common   clk_n    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum, for supply rejection

* input pair, ABBA with dummies, n-well on the common source
* L = 0.15 um is forced by headroom at ss, 1.62 V and -40 C, and W = 52 um a
* side by matching. Each 13 um finger is its own instance, so that it draws
* its own mismatch.
xinp1       int_p    inp      common   common   sky130_fd_pr__pfet_01v8
+ l=0.15 w=13   as=1.885  ad=1.885  ps=13.29  pd=13.29
xinn1       int_n    inn      common   common   sky130_fd_pr__pfet_01v8
+ l=0.15 w=13   as=1.885  ad=1.885  ps=13.29  pd=13.29
xinn2       int_n    inn      common   common   sky130_fd_pr__pfet_01v8
+ l=0.15 w=13   as=1.885  ad=1.885  ps=13.29  pd=13.29
xinp2       int_p    inp      common   common   sky130_fd_pr__pfet_01v8
+ l=0.15 w=13   as=1.885  ad=1.885  ps=13.29  pd=13.29
xinp3       int_p    inp      common   common   sky130_fd_pr__pfet_01v8
+ l=0.15 w=13   as=1.885  ad=1.885  ps=13.29  pd=13.29
xinn3       int_n    inn      common   common   sky130_fd_pr__pfet_01v8
+ l=0.15 w=13   as=1.885  ad=1.885  ps=13.29  pd=13.29
xinn4       int_n    inn      common   common   sky130_fd_pr__pfet_01v8
+ l=0.15 w=13   as=1.885  ad=1.885  ps=13.29  pd=13.29
xinp4       int_p    inp      common   common   sky130_fd_pr__pfet_01v8
+ l=0.15 w=13   as=1.885  ad=1.885  ps=13.29  pd=13.29

* integration node reset
xreset_p    int_p    clk_n    vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum, least charge injection
xreset_n    int_n    clk_n    vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum, least charge injection

* ------------------------------------------------------------------------------
* Latch stage
* ------------------------------------------------------------------------------

* clocked tail
xtail2      latch    clk      vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum, the feet limit the current

* tail node held in reset
* Without it the node floats once clk falls, and the feet's channel charge
* pulls it and the winning output about 0.6 V below ground.
xtail2_hold latch    clk_n    vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum, shares the tail's diffusion

* feet driven by the integration nodes
* Neither output can be pulled down before its integration node passes the
* NMOS threshold, so the latch cannot regenerate ahead of the integration.
xfoot_p     foot_p   int_p    latch    vss      sky130_fd_pr__nfet_01v8
+ l=0.3  w=5    as=1.45   ad=1.45   ps=10.58  pd=10.58  $ sets the latch offset, 2.7 mV sigma
xfoot_n     foot_n   int_n    latch    vss      sky130_fd_pr__nfet_01v8
+ l=0.3  w=5    as=1.45   ad=1.45   ps=10.58  pd=10.58  $ sets the latch offset, 2.7 mV sigma

* cross-coupled inverters
xlatch_np   outp     outn     foot_p   vss      sky130_fd_pr__nfet_01v8
+ l=0.3  w=0.5  as=0.145  ad=0.145  ps=1.58   pd=1.58   $ small, follows both gains
xlatch_nn   outn     outp     foot_n   vss      sky130_fd_pr__nfet_01v8
+ l=0.3  w=0.5  as=0.145  ad=0.145  ps=1.58   pd=1.58   $ small, follows both gains
xlatch_pp   outp     outn     vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=1    as=0.29   ad=0.29   ps=2.58   pd=2.58   $ short, holds the losing output up
xlatch_pn   outn     outp     vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=1    as=0.29   ad=0.29   ps=2.58   pd=2.58   $ short, holds the losing output up

* output reset on the clock
* The winning output and both feet are lifted as soon as clk falls, before
* the integration nodes fall and dump the feet's channel charge on them.
xreset_outp outp     clk      vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ lifts outp within 1 ns at slow
xreset_outn outn     clk      vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ lifts outn within 1 ns at slow

* output hold, driven by the integration nodes
xpull_p     outp     int_p    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=1    w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ weak, only holds the reset level
xpull_n     outn     int_n    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=1    w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ weak, only holds the reset level

.ends comparator
