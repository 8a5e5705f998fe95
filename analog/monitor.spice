* ------------------------------------------------------------------------------
* monitor.spice       window monitor, analog top level
* ------------------------------------------------------------------------------

* above_uv is 1 while the rail is above the UV trip, above_ov while it is above
* the OV trip. The leaves are supplied by the including deck.
.subckt monitor rail vref clk_in above_uv above_ov clk_logic vdd vss

* ------------------------------------------------------------------------------
* Ladder and replica
* ------------------------------------------------------------------------------
xdivider   rail    uv_tap  ov_tap  vss                      divider
xhold      uv_tap  ov_tap  vref    uv_ref  ov_ref  sample
+          uv_inp  uv_inn  ov_inp  ov_inn  vss                   hold_network

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
xclock     clk_in  clk     clk_n   sample  clk_logic  vdd  vss   clock_buffer

* ------------------------------------------------------------------------------
* Comparators and decision latches
* ------------------------------------------------------------------------------
xcomp_uv   uv_inp  uv_inn  clk  clk_n  uv_outp  uv_outn  vdd  vss   comparator
xcomp_ov   ov_inp  ov_inn  clk  clk_n  ov_outp  ov_outn  vdd  vss   comparator
xlatch_uv  uv_outn uv_outp above_uv  above_uv_n  vdd  vss         sr_latch
xlatch_ov  ov_outn ov_outp above_ov  above_ov_n  vdd  vss         sr_latch

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_uv_tap  uv_tap   vss  2f     $ ladder to its switch, about 20 um
cw_uv_ref  uv_ref   vss  2f     $ matched to uv_tap
cw_ov_tap  ov_tap   vss  2f
cw_ov_ref  ov_ref   vss  2f
cw_uv_inp  uv_inp   vss  10f    $ switch to comparator, about 100 um
cw_uv_inn  uv_inn   vss  10f    $ matched to uv_inp
cw_ov_inp  ov_inp   vss  10f
cw_ov_inn  ov_inn   vss  10f
cw_sample  sample   vss  10f    $ buffer to four switches, about 100 um
cw_clk     clk      vss  10f    $ buffer to both comparators, about 100 um
cw_clk_n   clk_n    vss  10f    $ buffer to both comparators, about 100 um
cw_uv_outp uv_outp  vss  2f     $ comparator to latch, about 20 um
cw_uv_outn uv_outn  vss  2f
cw_ov_outp ov_outp  vss  2f
cw_ov_outn ov_outn  vss  2f

.ends monitor
