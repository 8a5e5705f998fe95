decision: comparator decision time and polarity at 1 mV overdrive
* ------------------------------------------------------------------------------
* decision.sp         comparator decision time and polarity
* ------------------------------------------------------------------------------

* Each input is fed from its own ideal source through 135 kohm and 0.12 pF,
* the ladder's slow mode (59.8 units) and its hold capacitor, so the kickback
* on both inputs stays common mode, as it does with the replica ladder.

.param overdrive = 1m
.csparam supply = {vdd}
.csparam stop = {20n + 3.5 / fclk + 5n}

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vsupply   vdd       0         {vdd}
vclk      clk_src   0         pulse(0 {vdd} 20n 1n 1n {0.5 / fclk - 1n} {1 / fclk})
rclk      clk_src   clk_in    1k

* ------------------------------------------------------------------------------
* Clock buffer, loaded as in the monitor
* ------------------------------------------------------------------------------

xclock    clk_in    clk       clk_n     clk_logic  vdd  0   clock_buffer
cw_clk    clk       0         10f       $ buffer to both comparators, about 100 um
cw_clk_n  clk_n     0         10f       $ buffer to both comparators, about 100 um
clogic    clk_logic 0         5f        $ filter clock input

* ------------------------------------------------------------------------------
* Input networks
* ------------------------------------------------------------------------------

vtap      tap_src   0         {vref + overdrive / 2}
xrtap     tap_src   inp       0         sky130_fd_pr__res_high_po w=1 l=414
xctap     inp       0         sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
cw_inp    inp       0         10f       $ ladder to comparator, about 100 um

vref      ref_src   0         {vref - overdrive / 2}
xrref     ref_src   inn       0         sky130_fd_pr__res_high_po w=1 l=414
xcref     inn       0         sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
cw_inn    inn       0         10f       $ matched to inp

* ------------------------------------------------------------------------------
* Comparator under test and its latch
* ------------------------------------------------------------------------------

xdut      inp       inn       clk       clk_n      outp   outn   vdd  0   comparator
cw_outp   outp      0         2f        $ comparator to latch, about 20 um
cw_outn   outn      0         2f        $ comparator to latch, about 20 um
xlatch    outn      outp      q         q_n        vdd    0      sr_latch
cq        q         0         5f        $ one standard-cell input

* ------------------------------------------------------------------------------
* Second comparator on the same clocks
* ------------------------------------------------------------------------------

vother    other_ref 0         {vref}
xother    other_ref other_ref clk       clk_n      other_p other_n vdd 0 comparator

* ------------------------------------------------------------------------------
* Both signs, fourth rising edge
* ------------------------------------------------------------------------------

* The measure runs on the output that must fall, so a wrong decision leaves it
* unmeasured and voids the run. The window closes at the falling clock edge.
.control
save clk_in outp outn
let half = supply / 2

alterparam overdrive = 1m
reset
tran 20p $&stop
meas tran edge_pos  when v(clk_in)=$&half rise=4
meas tran close_pos when v(clk_in)=$&half fall=4
meas tran fall_pos  when v(outn)=$&half fall=1 from=$&edge_pos to=$&close_pos
meas tran low_pos   min v(outp) from=$&edge_pos to=$&close_pos
* vectors of this run are gone after the reset, so keep them as variables
set fall_pos = "$&fall_pos"
set edge_pos = "$&edge_pos"
set low_pos  = "$&low_pos"

alterparam overdrive = -1m
reset
tran 20p $&stop
meas tran edge_neg  when v(clk_in)=$&half rise=4
meas tran close_neg when v(clk_in)=$&half fall=4
meas tran fall_neg  when v(outp)=$&half fall=1 from=$&edge_neg to=$&close_neg
meas tran low_neg   min v(outn) from=$&edge_neg to=$&close_neg

let time_pos = $fall_pos - $edge_pos
let time_neg = fall_neg - edge_neg
let time_ns = time_pos * 1e9
if time_neg > time_pos
  let time_ns = time_neg * 1e9
end
let low_pos = $low_pos
let loser_low_frac = low_pos / supply
if low_neg < low_pos
  let loser_low_frac = low_neg / supply
end
print time_ns
print loser_low_frac
.endc

.end
