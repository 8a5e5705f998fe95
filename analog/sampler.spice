* ------------------------------------------------------------------------------
* sampler.spice       one comparator input: node select, switch, hold cap
* ------------------------------------------------------------------------------

* The select pair sits ahead of the sampling switch and changes only while that
* switch is open, so the held node never sees both ladder nodes at once.
.subckt sampler trip return select select_n sample held vss

* ------------------------------------------------------------------------------
* Node select, low threshold to pass 0.6 V at ss, -40 C and 1.62 V
* ------------------------------------------------------------------------------
xpick_trip   trip     select_n node     vss      sky130_fd_pr__nfet_01v8_lvt
+ l=0.15 w=0.84 as=0.2436 ad=0.1218 ps=2.26 pd=1.13   $ twice minimum, halves the series resistance it adds to the tap
xpick_return return   select   node     vss      sky130_fd_pr__nfet_01v8_lvt
+ l=0.15 w=0.84 as=0.2436 ad=0.1218 ps=2.26 pd=1.13   $ matches xpick_trip, so both nodes see one impedance

* ------------------------------------------------------------------------------
* Sampling switch and hold capacitor
* ------------------------------------------------------------------------------
xsample      node     sample   held     vss      sky130_fd_pr__nfet_01v8_lvt
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ minimum, least injection
xhold        held     vss      sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2   $ 0.11 pF, tap time constant under 40 ns at slow

cw_node      node     vss      1f       $ select pair to switch, about 10 um

.ends sampler
