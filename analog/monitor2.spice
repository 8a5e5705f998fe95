* ------------------------------------------------------------------------------
* monitor2.spice      two-rail window monitor, analog top level
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Clock tree: one front end, a gated final stage for each channel
* ------------------------------------------------------------------------------

* Channel 1 has the same latch and gate as channel 2 with its enable tied on,
* so both channels see one delay. The leaves are supplied by the including
* deck.
.subckt clock_tree clk_in en2 clk1 clk1_n sample1 clk2 clk2_n sample2 clk_logic vdd vss

xfront     clk_in   pulse_n  sample   clk_logic  vdd  vss                      clock_front

xlatch1    vdd      vdd      enabled1 enabled1_n vdd  vss                      enable_latch
xgate1     pulse_n  sample   enabled1 enabled1_n clk1 clk1_n sample1 vdd vss   clock_gate

xlatch2    en2      sample   enabled2 enabled2_n vdd  vss                      enable_latch
xgate2     pulse_n  sample   enabled2 enabled2_n clk2 clk2_n sample2 vdd vss   clock_gate

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_pulse_n    pulse_n    vss  0.5f   $ front to the second gate, about 5 um
cw_sample     sample     vss  1f     $ front to both gates and latches, about 10 um
cw_enabled1   enabled1   vss  0.5f   $ latch to gate, about 5 um
cw_enabled1_n enabled1_n vss  0.5f
cw_enabled2   enabled2   vss  0.5f
cw_enabled2_n enabled2_n vss  0.5f
cw_clk1       clk1       vss  10f    $ gate to both comparators, about 100 um
cw_clk1_n     clk1_n     vss  10f
cw_sample1    sample1    vss  10f    $ gate to four switches, about 100 um
cw_clk2       clk2       vss  10f
cw_clk2_n     clk2_n     vss  10f
cw_sample2    sample2    vss  10f

.ends clock_tree

* ------------------------------------------------------------------------------
* Two-rail monitor
* ------------------------------------------------------------------------------

* above_uv2 and above_ov2 are channel 2's flags on rail2. en2 = 0 stops
* channel 2's clock and opens its ladder's foot. rst2_n is channel 2's reset
* from the filter, low until the third gated decision after en2 rises, and
* holds channel 2's selects on the trip nodes. clk2 is channel 2's gated
* comparator pulse, which the filter counts. The leaves are supplied by the
* including deck.
.subckt monitor2 rail rail2 vref clk_in hyst rst_n en2 rst2_n above_uv above_ov
+ above_uv2 above_ov2 clk2 clk_logic vdd vss

* ------------------------------------------------------------------------------
* Channel 1, as in monitor
* ------------------------------------------------------------------------------
xdivider   rail    uv_tap     uv_return  ov_return  ov_tap  vss   divider
xhold      uv_tap  uv_return  ov_return  ov_tap  vref  uv_ref  ov_ref  sample
+          uv_select  uv_select_n  ov_select  ov_select_n
+          uv_inp  uv_inn  ov_inp  ov_inn  vss                         hold_network

xcomp_uv   uv_inp  uv_inn  clk  clk_n  uv_outp  uv_outn  vdd  vss   comparator
xcomp_ov   ov_inp  ov_inn  clk  clk_n  ov_outp  ov_outn  vdd  vss   comparator
xlatch_uv  uv_outn uv_outp above_uv  above_uv_n  vdd  vss         sr_latch
xlatch_ov  ov_outn ov_outp above_ov  above_ov_n  vdd  vss         sr_latch
xselect_uv hyst  rst_n  above_uv_n  uv_select  uv_select_n  vdd  vss  select
xselect_ov hyst  rst_n  above_ov    ov_select  ov_select_n  vdd  vss  select

* ------------------------------------------------------------------------------
* Channel 2, the same cells on rail2
* ------------------------------------------------------------------------------
xdivider2  rail2    uv2_tap    uv2_return  ov2_return  ov2_tap  en2  vss   divider2
xhold2     uv2_tap  uv2_return  ov2_return  ov2_tap  vref  uv2_ref  ov2_ref  sample2
+          uv2_select  uv2_select_n  ov2_select  ov2_select_n
+          uv2_inp  uv2_inn  ov2_inp  ov2_inn  vdd  vss                   hold_network2

xcomp_uv2  uv2_inp  uv2_inn  clk2  clk2_n  uv2_outp  uv2_outn  vdd  vss   comparator
xcomp_ov2  ov2_inp  ov2_inn  clk2  clk2_n  ov2_outp  ov2_outn  vdd  vss   comparator
xlatch_uv2 uv2_outn uv2_outp above_uv2  above_uv2_n  vdd  vss         sr_latch
xlatch_ov2 ov2_outn ov2_outp above_ov2  above_ov2_n  vdd  vss         sr_latch
xselect_uv2 hyst  rst2_n  above_uv2_n  uv2_select  uv2_select_n  vdd  vss  select
xselect_ov2 hyst  rst2_n  above_ov2    ov2_select  ov2_select_n  vdd  vss  select

* ------------------------------------------------------------------------------
* Clock, one front end and a gated final stage a channel
* ------------------------------------------------------------------------------
xclock     clk_in  en2  clk  clk_n  sample  clk2  clk2_n  sample2  clk_logic  vdd  vss   clock_tree

* ------------------------------------------------------------------------------
* Wire loads, as in monitor for each channel
* ------------------------------------------------------------------------------
cw_uv_tap   uv_tap    vss  2f     $ ladder to its switch, about 20 um
cw_uv_ref   uv_ref    vss  2f     $ matched to uv_tap
cw_ov_tap   ov_tap    vss  2f
cw_ov_ref   ov_ref    vss  2f
cw_uv_ret   uv_return vss  2f
cw_ov_ret   ov_return vss  2f
cw_uv_sel   uv_select   vss  5f   $ select to four switch gates, about 50 um
cw_uv_seln  uv_select_n vss  5f
cw_ov_sel   ov_select   vss  5f
cw_ov_seln  ov_select_n vss  5f
cw_uv_inp   uv_inp    vss  10f    $ switch to comparator, about 100 um
cw_uv_inn   uv_inn    vss  10f
cw_ov_inp   ov_inp    vss  10f
cw_ov_inn   ov_inn    vss  10f
cw_uv_outp  uv_outp   vss  2f     $ comparator to latch, about 20 um
cw_uv_outn  uv_outn   vss  2f
cw_ov_outp  ov_outp   vss  2f
cw_ov_outn  ov_outn   vss  2f

cw_uv2_tap  uv2_tap   vss  2f
cw_uv2_ref  uv2_ref   vss  2f
cw_ov2_tap  ov2_tap   vss  2f
cw_ov2_ref  ov2_ref   vss  2f
cw_uv2_ret  uv2_return vss 2f
cw_ov2_ret  ov2_return vss 2f
cw_uv2_sel  uv2_select   vss  5f
cw_uv2_seln uv2_select_n vss  5f
cw_ov2_sel  ov2_select   vss  5f
cw_ov2_seln ov2_select_n vss  5f
cw_uv2_inp  uv2_inp   vss  10f
cw_uv2_inn  uv2_inn   vss  10f
cw_ov2_inp  ov2_inp   vss  10f
cw_ov2_inn  ov2_inn   vss  10f
cw_uv2_outp uv2_outp  vss  2f
cw_uv2_outn uv2_outn  vss  2f
cw_ov2_outp ov2_outp  vss  2f
cw_ov2_outn ov2_outn  vss  2f

.ends monitor2
