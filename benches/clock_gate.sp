clock_gate: channel-2 clock pulses with en2 changing at every phase of the clock
* ------------------------------------------------------------------------------
* clock_gate.sp       clk2 pulses with en2 stepped across the clock edges
* ------------------------------------------------------------------------------

* en2 changes once a cycle, rising and falling in turn, each offset used in both
* directions. The first window steps it from 2 ns before to 3 ns after the 50%
* point of the rising clk_in edge, which holds the closing of the enable latch
* and the start of the pulse at every corner. The second window does the same
* around the falling edge. Every clk2 excursion above vdd/2 is a pulse, and
* one shorter than 90% of channel 1's pulse is counted as short.

* Each clk, clk_n and sample carries its 10 fF of route and the charge that two
* comparators or four sampling switches take at tt (13 fF, 16 fF, 1.5 fF).

.include ../analog/clock_front.spice
.include ../analog/clock_stage.spice
.include ../analog/enable_latch.spice
.include ../analog/clock_gate.spice
.include ../analog/monitor.spice
.include ../analog/monitor2.spice

.param step     = 50p
.param before   = 2n
.param offsets  = 101
.param warm     = 2
.param rising   = 20.5n
.param falling  = 70.5n
.param cycles   = {4 * offsets}
.csparam supply = {vdd}
.csparam steps  = {cycles}
.csparam stop   = {(warm + cycles + 1) / fclk + 40n}
.csparam check  = {warm / fclk}

* ------------------------------------------------------------------------------
* Supply, clock and enable
* ------------------------------------------------------------------------------

vsupply   vdd       0         {vdd}
vclk      clk_src   0         pulse(0 {vdd} 20n 1n 1n {0.5 / fclk - 1n} {1 / fclk})
rclk      clk_src   clk_in    1k
rclk_ref  clk_src   clk_ref_in 1k

.func cycle(t)     {floor(t * fclk) - warm}
.func slot(n)      {n < 2 * offsets ? floor(n / 2) : floor(n / 2) - offsets}
.func moment(n)    {(n < 2 * offsets ? rising : falling) - before + slot(n) * step}
.func parity(n)    {n - 2 * floor(n / 2)}
.func ramp(x)      {min(max(x / 1n + 0.5, 0), 1)}
.func toggled(t,n) {parity(n) + (1 - 2 * parity(n)) * ramp(t - (n + warm) / fclk - moment(n))}

ben       en_src    0         v = {vdd} * (cycle(time) < 0 ? 0 : (cycle(time) >= cycles ? 0 : toggled(time, cycle(time))))
ren       en_src    en2       1k

* ------------------------------------------------------------------------------
* Clock tree and its loads
* ------------------------------------------------------------------------------

xtree     clk_in en2 clk1 clk1_n sample1 clk2 clk2_n sample2 clk_logic vdd 0   clock_tree
cload1    clk1      0         13f
cload1_n  clk1_n    0         16f
cload1_s  sample1   0         1.5f
cload2    clk2      0         13f
cload2_n  clk2_n    0         16f
cload2_s  sample2   0         1.5f
clogic    clk_logic 0         5f

* ------------------------------------------------------------------------------
* One-channel buffer, loaded as in the monitor
* ------------------------------------------------------------------------------

xref      clk_ref_in clk_ref clk_ref_n sample_ref logic_ref vdd 0   clock_buffer
cw_clk    clk_ref    0        10f
cw_clk_n  clk_ref_n  0        10f
cw_sample sample_ref 0        10f
cload     clk_ref    0        13f
cload_n   clk_ref_n  0        16f
cload_s   sample_ref 0        1.5f
clogic_ref logic_ref 0        5f

* Tight tolerance keeps the delays within 1 ps of a 20 ps fixed step while
* the steps stay long between edges.
.option reltol=1e-4

.control
let half = supply / 2
save clk_in clk_ref_in clk1 clk1_n clk_ref clk_ref_n sample_ref sample1 clk2 clk2_n sample2
tran 20p $&stop 0 0.5n

* delay and pulse of both buffers at the second rising edge
meas tran edge       when v(clk_in)=$&half     rise=2
meas tran edge_ref   when v(clk_ref_in)=$&half rise=2
meas tran clk1_up    when v(clk1)=$&half       rise=2
meas tran clk1_down  when v(clk1)=$&half       fall=2
meas tran clk1_n_dn  when v(clk1_n)=$&half     fall=2
meas tran sample1_dn when v(sample1)=$&half    fall=2
meas tran ref_up     when v(clk_ref)=$&half    rise=2
meas tran ref_down   when v(clk_ref)=$&half    fall=2
meas tran ref_n_dn   when v(clk_ref_n)=$&half  fall=2
meas tran ref_n_up   when v(clk_ref_n)=$&half  rise=2
meas tran ref_s_dn   when v(sample_ref)=$&half fall=2
meas tran ref_s_up   when v(sample_ref)=$&half rise=2
let full_pulse_ns         = (clk1_down - clk1_up) * 1e9
let monitor_pulse_ns      = (ref_down - ref_up) * 1e9
let delay_difference_ps   = ((clk1_up - edge) - (ref_up - edge_ref)) * 1e12
let delay_n_difference_ps = ((clk1_n_dn - edge) - (ref_n_dn - edge_ref)) * 1e12
let channel1_lead_ns      = (clk1_n_dn - sample1_dn) * 1e9
let monitor_lead_ns       = (ref_n_dn - ref_s_dn) * 1e9
let monitor_closing_ns    = (ref_s_up - ref_n_up) * 1e9

* ------------------------------------------------------------------------------
* Every clk2 pulse
* ------------------------------------------------------------------------------

* Crossings are counted on the samples first, so that every measure below
* has its crossing.
let high = v(clk2) gt half
let points = length(high)
let rises = high[1,points - 1] - high[0,points - 2]
let clk2_pulses = mean(rises gt 0) * (points - 1)
let short_pulses = 0
let shortest_pulse_ns = full_pulse_ns
let limit = 0.9 * full_pulse_ns
let from = check
let count = 0
while count < clk2_pulses
  meas tran up   when v(clk2)=$&half rise=1 from=$&from > /dev/null
  meas tran down when v(clk2)=$&half fall=1 from=$&up   > /dev/null
  let width = (down - up) * 1e9
  if width < limit
    let short_pulses = short_pulses + 1
    echo "short clk2 pulse: $&width ns at $&up s"
  end
  if width < shortest_pulse_ns
    let shortest_pulse_ns = width
  end
  let from = down
  let count = count + 1
end

* ------------------------------------------------------------------------------
* Sampling phase against every clk2_n pulse
* ------------------------------------------------------------------------------

let low = v(clk2_n) lt half
let falls = low[1,points - 1] - low[0,points - 2]
let clk2_n_pulses = mean(falls gt 0) * (points - 1)
let lead_ns = 100
let closing_ns = 100
let from = check
let count = 0
while count < clk2_n_pulses
  meas tran off  when v(clk2_n)=$&half fall=1 from=$&from > /dev/null
  meas tran on   when v(clk2_n)=$&half rise=1 from=$&off  > /dev/null
  let open_from = off - 5n
  let close_to = on + 5n
  meas tran opens  when v(sample2)=$&half fall=last from=$&open_from to=$&on > /dev/null
  meas tran closes when v(sample2)=$&half rise=last from=$&off to=$&close_to > /dev/null
  let lead = (off - opens) * 1e9
  let closing = (closes - on) * 1e9
  if lead < lead_ns
    let lead_ns = lead
  end
  if closing < closing_ns
    let closing_ns = closing
  end
  let from = on
  let count = count + 1
end

let gate_cycles = steps
print full_pulse_ns monitor_pulse_ns delay_difference_ps delay_n_difference_ps
print channel1_lead_ns monitor_lead_ns monitor_closing_ns
print gate_cycles clk2_pulses clk2_n_pulses shortest_pulse_ns short_pulses lead_ns closing_ns
.endc

.end
