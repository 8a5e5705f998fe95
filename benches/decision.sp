decision: comparator decision time and polarity at 1 mV overdrive
* ------------------------------------------------------------------------------
* decision.sp         comparator decision time and polarity
* ------------------------------------------------------------------------------

* Each input is fed from its own ideal source through 135 kohm, the ladder's
* slow mode (59.8 units), and the monitor's own comparator input (select pair
* on the trip node, sampling switch, 0.11 pF hold capacitor), so the kickback
* on both inputs stays common mode.

* The clock buffer, sampler and latch are included here because the
* comparator is signed off alone as well; where they are cells, signoff drops
* these copies.
.include ../analog/clock_front.spice
.include ../analog/clock_stage.spice
.include ../analog/sampler.spice
.include ../analog/sr_latch.spice

.param overdrive = 1m
* clk_in high time, a row may set it (datasheet clock timing)
.param high = {0.5 / fclk}
.csparam supply = {vdd}
.csparam stop = {20n + 3 / fclk + high + 5n}

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vsupply   vdd       0         {vdd}
vclk      clk_src   0         pulse(0 {vdd} 20n 1n 1n {high - 1n} {1 / fclk})
rclk      clk_src   clk_in    1k

* ------------------------------------------------------------------------------
* Clock buffer, loaded as in the monitor
* ------------------------------------------------------------------------------

xfront    clk_in    pulse_n   sample    clk_logic  vdd  0   clock_front
xstage    pulse_n   clk       clk_n     vdd  0     clock_stage
cw_clk    clk       0         10f       $ buffer to both comparators, about 100 um
cw_clk_n  clk_n     0         10f       $ buffer to both comparators, about 100 um
cw_sample sample    0         10f       $ buffer to four switches, about 100 um
clogic    clk_logic 0         5f        $ filter clock input

* ------------------------------------------------------------------------------
* Input networks
* ------------------------------------------------------------------------------

vtap      tap_src   0         {vref + overdrive / 2}
xrtap     tap_src   tap       0         sky130_fd_pr__res_high_po_1p41 l=584.35
cw_tap    tap       0         2f        $ ladder to its switch, about 20 um
xintap    tap       tap       0         vdd       sample    inp       0   sampler
cw_inp    inp       0         10f       $ switch to comparator, about 100 um

vref      ref_src   0         {vref - overdrive / 2}
xrref     ref_src   ref       0         sky130_fd_pr__res_high_po_1p41 l=584.35
cw_ref    ref       0         2f        $ matched to tap
xinref    ref       ref       0         vdd       sample    inn       0   sampler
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
xinother_p other_ref other_ref 0        vdd       sample    other_inp 0   sampler
xinother_n other_ref other_ref 0        vdd       sample    other_inn 0   sampler
xother    other_inp other_inn clk       clk_n      other_p other_n vdd 0 comparator

* ------------------------------------------------------------------------------
* Both signs, fourth rising edge
* ------------------------------------------------------------------------------

* The measure runs on the output that must fall, so a wrong decision leaves it
* unmeasured and voids the run. The window closes at the falling clock edge.
* The excursion window covers a whole cycle, from the third falling edge
* through the decision to the reset that follows it.
.control
let half = supply / 2

* reset drops the save list, so it follows every reset
alterparam overdrive = 1m
reset
save clk_in outp outn xdut.latch
tran 20p $&stop
meas tran edge_pos  when v(clk_in)=$&half rise=4
meas tran close_pos when v(clk_in)=$&half fall=4
meas tran start_pos when v(clk_in)=$&half fall=3
meas tran fall_pos  when v(outn)=$&half fall=1 from=$&edge_pos to=$&close_pos
meas tran low_pos   min v(outp) from=$&edge_pos to=$&close_pos
meas tran outp_low_pos   min v(outp)       from=$&start_pos
meas tran outn_low_pos   min v(outn)       from=$&start_pos
meas tran tail_low_pos   min v(xdut.latch) from=$&start_pos
meas tran outp_high_pos  max v(outp)       from=$&start_pos
meas tran outn_high_pos  max v(outn)       from=$&start_pos
meas tran tail_high_pos  max v(xdut.latch) from=$&start_pos
* vectors of this run are gone after the reset, so keep them as variables
set time_pos = "$&fall_pos - $&edge_pos"
set low_pos  = "$&low_pos"
set extremes_pos = ( $&outp_low_pos $&outn_low_pos $&tail_low_pos $&outp_high_pos $&outn_high_pos $&tail_high_pos )

alterparam overdrive = -1m
reset
save clk_in outp outn xdut.latch
tran 20p $&stop
meas tran edge_neg  when v(clk_in)=$&half rise=4
meas tran close_neg when v(clk_in)=$&half fall=4
meas tran start_neg when v(clk_in)=$&half fall=3
meas tran fall_neg  when v(outp)=$&half fall=1 from=$&edge_neg to=$&close_neg
meas tran low_neg   min v(outn) from=$&edge_neg to=$&close_neg
meas tran outp_low_neg   min v(outp)       from=$&start_neg
meas tran outn_low_neg   min v(outn)       from=$&start_neg
meas tran tail_low_neg   min v(xdut.latch) from=$&start_neg
meas tran outp_high_neg  max v(outp)       from=$&start_neg
meas tran outn_high_neg  max v(outn)       from=$&start_neg
meas tran tail_high_neg  max v(xdut.latch) from=$&start_neg

let time_pos = $time_pos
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

* lowest and highest level of outp, outn and the tail node over a whole cycle
let lows  = vector(6)
let highs = vector(6)
let lows[0] = $extremes_pos[1]
let lows[1] = $extremes_pos[2]
let lows[2] = $extremes_pos[3]
let highs[0] = $extremes_pos[4]
let highs[1] = $extremes_pos[5]
let highs[2] = $extremes_pos[6]
let lows[3] = outp_low_neg
let lows[4] = outn_low_neg
let lows[5] = tail_low_neg
let highs[3] = outp_high_neg
let highs[4] = outn_high_neg
let highs[5] = tail_high_neg
let lowest_v = minimum(lows)
let highest_over_vdd_v = maximum(highs) - supply

print time_ns
print loser_low_frac
print lowest_v
print highest_over_vdd_v
.endc

.end
