* ------------------------------------------------------------------------------
* select.spice        hysteresis select beside a decision latch
* ------------------------------------------------------------------------------

* select = hyst and rst_n and flag. The flag is a decision latch output, which
* only moves while the sampling switches are open, so the select pair ahead
* of each switch changes while the held node is isolated.
.subckt select hyst rst_n flag select select_n vdd vss

* ------------------------------------------------------------------------------
* NAND3, flag nearest the output
* ------------------------------------------------------------------------------
xp_flag   select_n flag     vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ minimum, drives four switch gates
xp_reset  select_n rst_n    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ minimum
xp_hyst   select_n hyst     vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ minimum
xn_flag   select_n flag     stack1   vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.0609 ad=0.1218 ps=0.71 pd=1.42   $ minimum, one gate load on the latch
xn_reset  stack1   rst_n    stack2   vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.0609 ad=0.0609 ps=0.71 pd=0.71   $ minimum
xn_hyst   stack2   hyst     vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.0609 ps=1.42 pd=0.71   $ minimum

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
xn_out    select   select_n vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ minimum, four switch gates
xp_out    select   select_n vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26   $ balanced with xn_out

cw_select_n select_n vss   1f     $ gate to inverter, about 10 um

.ends select
