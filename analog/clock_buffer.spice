* ------------------------------------------------------------------------------
* clock_buffer.spice    comparator and filter clock drivers
* ------------------------------------------------------------------------------

.subckt clock_buffer clk_in clk clk_n clk_logic vdd vss

* input stage
xin_n       first    clk_in   vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.122  ad=0.122  ps=1.42   pd=1.42
xin_p       first    clk_in   vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=1    as=0.29   ad=0.29   ps=2.58   pd=2.58

* true clock, two stages
xclk_n      clk      first    vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.122  ad=0.122  ps=1.42   pd=1.42
xclk_p      clk      first    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=1    as=0.29   ad=0.29   ps=2.58   pd=2.58

* complement clock, three stages
xmid_n      second   first    vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.122  ad=0.122  ps=1.42   pd=1.42
xmid_p      second   first    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=1    as=0.29   ad=0.29   ps=2.58   pd=2.58
xclkn_n     clk_n    second   vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=1    as=0.29   ad=0.29   ps=2.58   pd=2.58
xclkn_p     clk_n    second   vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=2    as=0.58   ad=0.58   ps=4.58   pd=4.58

* filter clock, in phase with clk_n
xlogic_n    clk_logic second  vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.122  ad=0.122  ps=1.42   pd=1.42
xlogic_p    clk_logic second  vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=1    as=0.29   ad=0.29   ps=2.58   pd=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads, 1 fF per 10 um of route
* ------------------------------------------------------------------------------

cwire_first  first   vss      1f
cwire_second second  vss      1f
cwire_clk    clk     vss      4f
cwire_clk_n  clk_n   vss      4f
cwire_logic  clk_logic vss    2f

.ends clock_buffer
