# ------------------------------------------------------------------------------
# constraint.sdc    two-channel filter on clk_logic and clk2
# ------------------------------------------------------------------------------

current_design filter2

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# clk is clk_logic, the buffered inverse of the comparator clock. Port delays
# below count from its edge at the clk pin, where the monitor's timing is
# measured, so the filter's own tree adds to the capture side only.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# clk2 is channel 2's gated comparator pulse. Both clocks come from clk_in:
# clk rises at its falling edge, clk2 at its rising edge and falls again 7 ns
# (fast) to 16 ns (slow) later. Over the clk_in duty of 20% to 70%, clk2
# therefore rises 30 ns to 80 ns after clk. The waveform takes the middle of
# that range and the shortest pulse, and the uncertainty between the clocks
# covers the rest, with 1 ns for the two buffer paths. A falling clk2 edge
# reaches 9 ns later still on the hold side, where the pulse is longest.
create_clock -name clk2 -period 100 -waveform {55 62} [get_ports clk2]
set_clock_uncertainty -setup 0.2 [get_clocks clk2]
set_clock_uncertainty -hold  0.05 [get_clocks clk2]

set_clock_uncertainty -from [get_clocks clk]  -to      [get_clocks clk2] -setup 26
set_clock_uncertainty -from [get_clocks clk]  -rise_to [get_clocks clk2] -hold  26
set_clock_uncertainty -from [get_clocks clk]  -fall_to [get_clocks clk2] -hold  35
set_clock_uncertainty -from [get_clocks clk2] -to      [get_clocks clk]  -setup 26
set_clock_uncertainty -from [get_clocks clk2] -to      [get_clocks clk]  -hold  26

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

# Minimum-size inverters and NAND latches of the monitor drive every input
# through a short route.
set_input_transition 0.5 [all_inputs]
set_load             0.005 [all_outputs]

# ------------------------------------------------------------------------------
# Window flags
# ------------------------------------------------------------------------------

# The flags come from SR latches that switch after each comparator decision.
# The filter's edge is clk_in falling and the comparator's is clk_in rising,
# so the flags change 30 ns to 80 ns after the filter's edge over the
# datasheet's duty range of 20% to 70% at 10 MHz. The earliest change follows
# the comparator's edge by the clock buffer and the tail, about 1 ns (31 ns),
# and the latest by the 10 ns decision-time limit (90 ns). Channel 2's gate
# has channel 1's delay, so its flags share the same budget.
set flags [get_ports {above_uv above_ov above_uv2 above_ov2}]
set_input_delay -clock clk -max 90 $flags
set_input_delay -clock clk -min 31 $flags

# ------------------------------------------------------------------------------
# Resets
# ------------------------------------------------------------------------------

# rst_n is released by a register of the chip's reset logic on clk_logic.
# Its budget is 0 ns to 10 ns after the edge. The minimum of 0 assumes no
# clock-to-output delay, because that register's clock may arrive before the
# filter's, so the removal margin is the filter's own.
set_input_delay -clock clk -max 10 [get_ports rst_n]
set_input_delay -clock clk -min 0  [get_ports rst_n]

# en2 is asynchronous, but the gate passes a pulse only if en2 was already
# high when the pulse began, so en2 is timed as arriving by the rising clk2
# edge. A release can meet that edge only at the sequence's first flop, where
# counting this pulse or the next are both valid, so removal from en2 is not
# checked.
set_input_delay -clock clk2 0 [get_ports en2]
set_false_path -hold -from [get_ports en2]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The digital controller samples pgood and pgood2 on the next clk_logic edge
# and keeps 20 ns of the period for its own logic and route. On the same edge
# it needs no more hold than its own tree gives it, so the minimum is 0.
set_output_delay -clock clk -max 20 [get_ports {pgood pgood2}]
set_output_delay -clock clk -min 0  [get_ports {pgood pgood2}]

# rst2_n rises with clk2 and feeds channel 2's hysteresis selects, which are
# loaded during the reset that follows the decision. It must reach them
# through the select gate before clk2 falls.
set_output_delay -clock clk2 -clock_fall -max 2 [get_ports rst2_n]
set_output_delay -clock clk2 -clock_fall -min 0 [get_ports rst2_n]
