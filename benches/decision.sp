decision: comparator decision time at 1 mV overdrive
* ------------------------------------------------------------------------------
* decision.sp         comparator decision time at 1 mV overdrive
* ------------------------------------------------------------------------------

* The whole monitor is simulated, so the clock buffer carries both comparators
* and the filter, each comparator carries its latch, and each input sees the
* ladder or its replica. The rail is set so that one tap sits exactly 1 mV
* above or below the reference, and the third decision is read.

.include ../analog/monitor.spice

.param vdd=1.8 vref=0.6 fclk=10e6
.param overdrive=1m side=1 sign=1

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply   vdd       0        {vdd}
vrail     rail      0        {(vref + sign * overdrive) * 133 / (side * 84 + (1 - side) * 76)}
vrefsrc   vref_src  0        {vref}
rref      vref_src  vref     1k
vclk      clk_src   0        pulse(0 {vdd} 20n 1n 1n {0.5 / fclk - 1n} {1 / fclk})
rclk      clk_src   clk_in   1k

* ------------------------------------------------------------------------------
* Monitor and loads
* ------------------------------------------------------------------------------
xmon      rail  vref  clk_in  above_uv  above_ov  clk_logic  vdd  0   monitor
cuv       above_uv   0  5f
cov       above_ov   0  5f
clogic    clk_logic  0  5f

* ------------------------------------------------------------------------------
* Four decisions, UV and OV comparator at both signs
* ------------------------------------------------------------------------------
* A decision counts only if the output on the side of the larger input falls
* below half supply and the other output stays above it until the clock falls.
.control
save vdd clk_in xmon.uv_outp xmon.uv_outn xmon.ov_outp xmon.ov_outn
set worst = 0
set wrong = 0
foreach side 1 0
  foreach sign 1 -1
    alterparam side = $side
    alterparam sign = $sign
    reset
    tran 20p 280n
    let half = v(vdd)[0] / 2
    if $side = 1
      let outp = v(xmon.uv_outp)
      let outn = v(xmon.uv_outn)
    else
      let outp = v(xmon.ov_outp)
      let outn = v(xmon.ov_outn)
    end
    if $sign > 0
      let winner = outn
      let loser = outp
    else
      let winner = outp
      let loser = outn
    end
    meas tran edge when v(clk_in)=$&half rise=3
    meas tran stop when v(clk_in)=$&half fall=3
    meas tran winner_low min winner from=$&edge to=$&stop
    meas tran loser_low min loser from=$&edge to=$&stop
    if (winner_low < half) & (loser_low > half)
      meas tran crossing when winner=$&half fall=1 from=$&edge
      let case_ns = (crossing - edge) * 1e9
      echo "decision side=$side sign=$sign: $&case_ns ns"
      if case_ns > $worst
        set worst = "$&case_ns"
      end
    else
      echo "decision side=$side sign=$sign: wrong or no decision"
      set wrong = 1
    end
    destroy all
  end
end
if $wrong = 0
  echo "time_ns = $worst"
else
  echo "time_ns = failed"
end
.endc

.end
