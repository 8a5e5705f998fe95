* ------------------------------------------------------------------------------
* enable_latch.spice    level latch for a channel's clock enable
* ------------------------------------------------------------------------------

* Transparent while hold is high, holding while it is low.
.subckt enable_latch enable hold enabled enabled_n vdd vss

* ------------------------------------------------------------------------------
* Hold phase
* ------------------------------------------------------------------------------

xhold_n     hold_n   hold     vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum
xhold_p     hold_n   hold     vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ balanced with xhold_n

* ------------------------------------------------------------------------------
* Input gate and storage loop
* ------------------------------------------------------------------------------

xinput_n    stored   hold     enable   vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum
xinput_p    stored   hold_n   enable   vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum

xinvert_n   enabled_n stored  vss      vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum
xinvert_p   enabled_n stored  vdd      vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ balanced with xinvert_n
xrestore_n  enabled  enabled_n vss     vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum
xrestore_p  enabled  enabled_n vdd     vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.84 as=0.2436 ad=0.2436 ps=2.26   pd=2.26   $ balanced with xrestore_n

xkeep_n     stored   hold_n   enabled  vss      sky130_fd_pr__nfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum
xkeep_p     stored   hold     enabled  vdd      sky130_fd_pr__pfet_01v8
+ l=0.15 w=0.42 as=0.1218 ad=0.1218 ps=1.42   pd=1.42   $ minimum

* ------------------------------------------------------------------------------
* Estimated wire loads, 1 fF per 10 um of route
* ------------------------------------------------------------------------------

cwire_hold_n  hold_n   vss    0.5f     $ 5 um
cwire_stored  stored   vss    0.5f     $ 5 um

.ends enable_latch
