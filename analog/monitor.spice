* ------------------------------------------------------------------------------
* monitor.spice       window monitor, analog top level
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Clock buffer of one channel: the front end and an ungated final stage
* ------------------------------------------------------------------------------
.subckt clock_buffer clk_in clk clk_n sample clk_logic vdd vss
xfront     clk_in   pulse_n  sample   clk_logic  vdd  vss   clock_front
xstage     pulse_n  clk      clk_n    vdd        vss        clock_stage
.ends clock_buffer

* above_uv is 1 while the rail is above the UV trip, above_ov while it is above
* the OV trip. With hyst = 1 a flag that shows the rail outside the window
* moves its comparator to the return node one unit inward. rst_n is the
* filter's reset: while it is low the selects stay on the trip nodes, so the
* first decisions set every flag from the trip points. The leaves are
* supplied by the including deck.
.subckt monitor rail vref clk_in hyst rst_n above_uv above_ov clk_logic vdd vss

* ------------------------------------------------------------------------------
* Ladder and replica
* ------------------------------------------------------------------------------
xdivider   rail    uv_tap     uv_return  ov_return  ov_tap  vss   divider
xhold      uv_tap  uv_return  ov_return  ov_tap  vref  uv_ref  ov_ref  sample
+          uv_select  uv_select_n  ov_select  ov_select_n
+          uv_inp  uv_inn  ov_inp  ov_inn  vss                         hold_network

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

* UV returns while the rail is below its trip, OV while it is above
xselect_uv hyst  rst_n  above_uv_n  uv_select  uv_select_n  vdd  vss  select
xselect_ov hyst  rst_n  above_ov    ov_select  ov_select_n  vdd  vss  select

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_uv_tap  uv_tap   vss  2f     $ ladder to its switch, about 20 um
cw_uv_ref  uv_ref   vss  2f     $ matched to uv_tap
cw_ov_tap  ov_tap   vss  2f
cw_ov_ref  ov_ref   vss  2f
cw_uv_ret  uv_return   vss  2f   $ matched to uv_tap
cw_ov_ret  ov_return   vss  2f   $ matched to ov_tap
cw_uv_sel  uv_select   vss  5f   $ select to four switch gates, about 50 um
cw_uv_seln uv_select_n vss  5f
cw_ov_sel  ov_select   vss  5f
cw_ov_seln ov_select_n vss  5f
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
