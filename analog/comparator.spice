* ------------------------------------------------------------------------------
* comparator.spice    double-tail dynamic comparator
* ------------------------------------------------------------------------------

.subckt comparator inp inn clk clk_n outp outn vdd vss

* ------------------------------------------------------------------------------
* Integrating stage
* ------------------------------------------------------------------------------

* clocked tail
xtail1      common   clk_n    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=4    as=1.16   ad=1.16   ps=8.58   pd=8.58

* input pair, ABBA with dummies, wells on the common source
* L = 0.15 um is forced by headroom at ss, 1.62 V and -40 C. Each finger is
* its own instance so that it draws its own mismatch.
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
+ l=0.15 w=0.42 as=0.122  ad=0.122  ps=1.42   pd=1.42
xreset_n    int_n    clk_n    vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.122  ad=0.122  ps=1.42   pd=1.42

* ------------------------------------------------------------------------------
* Latch stage
* ------------------------------------------------------------------------------

* clocked tail
xtail2      latch    clk      vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=1    as=0.29   ad=0.29   ps=2.58   pd=2.58

* cross-coupled inverters
xlatch_np   outp     outn     latch    vss      sky130_fd_pr__nfet_01v8
+ l=0.3  w=1    as=0.29   ad=0.29   ps=2.58   pd=2.58
xlatch_nn   outn     outp     latch    vss      sky130_fd_pr__nfet_01v8
+ l=0.3  w=1    as=0.29   ad=0.29   ps=2.58   pd=2.58
xlatch_pp   outp     outn     vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=1    as=0.29   ad=0.29   ps=2.58   pd=2.58
xlatch_pn   outn     outp     vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=1    as=0.29   ad=0.29   ps=2.58   pd=2.58

* pull-ups driven by the integration nodes
xpull_p     outp     int_p    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=2    as=0.58   ad=0.58   ps=4.58   pd=4.58
xpull_n     outn     int_n    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=2    as=0.58   ad=0.58   ps=4.58   pd=4.58

* ------------------------------------------------------------------------------
* Estimated wire loads, 1 fF per 10 um of route
* ------------------------------------------------------------------------------

cwire_int_p int_p    vss      3f
cwire_int_n int_n    vss      3f
cwire_outp  outp     vss      2f
cwire_outn  outn     vss      2f
cwire_latch latch    vss      1f

* The pair's n-well rides on the common source, so its junction to the
* substrate (about 300 um2 and 70 um of edge) loads this node too.
cwire_common common  vss      35f

.ends comparator
