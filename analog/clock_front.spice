* ------------------------------------------------------------------------------
* clock_front.spice     comparator pulse timing, sampling phase, filter clock
* ------------------------------------------------------------------------------

.subckt clock_front clk_in pulse_n sample clk_logic vdd vss

* input inverter and pulse delay
xin_n       first    clk_in   vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum, least crowbar on the slow edge
xin_p       first    clk_in   vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ switches near half supply

* One RC section from the kit's resistor and capacitor times both the pulse
* and the sampling window. The pulse must outlast a decision at the trip point
* at ss, -40 C and 1.62 V with low passives (7.6 ns in a 10.0 ns pulse), and the
* window must close within 20 ns at slow with high passives (18.9 ns).
xrdelay     first    delay_rc vss      sky130_fd_pr__res_high_po w=0.35 l=200
xcdelay     delay_rc vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Precharge of the delay node while clk_in is low. Through the resistor alone
* the node charges with the section's time constant, so after a supply that
* has just arrived it holds the pulse gates off and the first rising edge
* gives no pulse. Off while clk_in is high, so the pulse still ends on the
* resistor's discharge alone.
xpre_p      delay_rc clk_in   vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ 95% of vdd 2 ns after clk_in falls at slow

* comparator pulse, low from the rising clock edge until delay_rc has fallen
xpulse_na   pulse_n  clk_in   pulse_a  vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.1218 ps=2.26   pd=0.71   $ starts the pulse, the fast input
xpulse_nb   pulse_a  delay_rc vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.5  w=0.42 as=0.0609 ad=0.1218 ps=0.71   pd=1.42   $ ends the pulse near half supply
xpulse_pa   pulse_n  clk_in   vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26
xpulse_pb   pulse_n  delay_rc vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.5  w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ long, limits crowbar on the slow ramp

* Sampling phase, low from the rising clock edge until delay_rc has fallen.
* It falls three stages ahead of clk_n, so the switches open before the tails
* turn on. Its gate on delay_rc switches lower than the pulse gate's, so it
* rises 0.5 ns (fast) to 2 ns (slow) after the reset has returned the
* integration nodes to ground.
xsample_na  sample   clk_in   sample_a vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=1.68 as=0.4872 ad=0.2436 ps=4.26   pd=1.42   $ opens the switches, the fast input
xsample_nb  sample_a delay_rc vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.5  w=0.64 as=0.1856 ad=0.1856 ps=1.22   pd=1.86   $ stronger than the pulse gate's, a lower threshold
xsample_pa  sample   clk_in   vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26
xsample_pb  sample   delay_rc vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.5  w=0.55 as=0.1595 ad=0.1595 ps=1.68   pd=1.68   $ weaker than the pulse gate's, a lower threshold

* filter clock, rises at the falling edge of clk_in
xlogic1_n   logic    first    vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum
xlogic1_p   logic    first    vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ balanced with xlogic1_n
xlogic2_n   clk_logic logic   vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ one 5 fF cell input
xlogic2_p   clk_logic logic   vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ balanced with xlogic2_n

* estimated wire loads, 1 fF per 10 um of route
cwire_first   first    vss    1f       $ to the delay and the filter branch, 10 um
cwire_pulse   pulse_n  vss    0.5f     $ 5 um
cwire_logic   logic    vss    0.5f     $ 5 um

.ends clock_front
