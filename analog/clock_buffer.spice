* ------------------------------------------------------------------------------
* clock_buffer.spice    comparator and filter clock drivers
* ------------------------------------------------------------------------------

.subckt clock_buffer clk_in clk clk_n clk_logic vdd vss

* ------------------------------------------------------------------------------
* Input stages
* ------------------------------------------------------------------------------

xin_n       first    clk_in   vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum, least crowbar on the slow edge
xin_p       first    clk_in   vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ switches near half supply
xsplit_n    second   first    vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum
xsplit_p    second   first    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ balanced with xsplit_n

* ------------------------------------------------------------------------------
* True clock, two more inverters
* ------------------------------------------------------------------------------

xtrue_n     third    second   vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum
xtrue_p     third    second   vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ balanced with xtrue_n
xclk_n      clk      third    vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ two latch tails and 10 fF of route
xclk_p      clk      third    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=1.68 as=0.4872 ad=0.4872 ps=4.26   pd=4.26   $ balanced with xclk_n

* ------------------------------------------------------------------------------
* Complement clock, pass gate and one inverter
* ------------------------------------------------------------------------------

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

* ------------------------------------------------------------------------------
* Filter clock, buffered from clk_n
* ------------------------------------------------------------------------------

xlogic1_n   logic    clk_n    vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum, light load on clk_n
xlogic1_p   logic    clk_n    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ balanced with xlogic1_n
xlogic2_n   clk_logic logic   vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ one 5 fF cell input
xlogic2_p   clk_logic logic   vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ balanced with xlogic2_n

* ------------------------------------------------------------------------------
* Estimated wire loads, 1 fF per 10 um of route
* ------------------------------------------------------------------------------

cwire_first   first    vss    0.5f     $ 5 um
cwire_second  second   vss    1f       $ to both branches, 10 um
cwire_third   third    vss    0.5f     $ 5 um
cwire_delayed delayed  vss    0.5f     $ 5 um
cwire_logic   logic    vss    0.5f     $ 5 um

.ends clock_buffer
