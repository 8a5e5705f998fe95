* ------------------------------------------------------------------------------
* clock_stage.spice     true and complement comparator clocks
* ------------------------------------------------------------------------------

.subckt clock_stage pulse_n clk clk_n vdd vss

xsplit_n    second   pulse_n  vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum
xsplit_p    second   pulse_n  vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ balanced with xsplit_n

* true clock, two more inverters
xtrue_n     third    second   vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum
xtrue_p     third    second   vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ balanced with xtrue_n
xclk_n      clk      third    vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ two latch tails and 10 fF of route
xclk_p      clk      third    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=1.68 as=0.4872 ad=0.4872 ps=4.26   pd=4.26   $ balanced with xclk_n

* The always-on pass gate stands in for the inverter that this path lacks,
* and keeps clk_n within 25 ps of clk at every corner.
xpass_n     delayed  vdd      second   vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ sized for the skew
xpass_p     delayed  vss      second   vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ sized for the skew
xclkb_n     clk_n    delayed  vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ two tails, four resets, 10 fF of route
xclkb_p     clk_n    delayed  vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=1.68 as=0.4872 ad=0.4872 ps=4.26   pd=4.26   $ balanced with xclkb_n

* estimated wire loads, 1 fF per 10 um of route
cwire_second  second   vss    1f       $ to both branches, 10 um
cwire_third   third    vss    0.5f     $ 5 um
cwire_delayed delayed  vss    0.5f     $ 5 um

.ends clock_stage
