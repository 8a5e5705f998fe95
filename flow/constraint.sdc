# ------------------------------------------------------------------------------
# constraint.sdc    deglitch filter on clk_logic at 10 MHz
# ------------------------------------------------------------------------------

current_design deglitch

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# clk is clk_logic, the buffered inverse of the comparator clock. Port delays
# below count from its edge at the clk pin, where the monitor's timing is
# measured, so the filter's own tree adds to the capture side only.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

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

# above_uv and above_ov come from SR latches that switch after each comparator
# decision. The filter's edge is clk_in falling and the comparator's is clk_in
# rising, so the flags change 30 ns to 80 ns after the filter's edge over the
# datasheet's duty range of 20% to 70% at 10 MHz. The earliest change follows
# the comparator's edge by the clock buffer and the tail, about 1 ns (31 ns),
# and the latest by the 10 ns decision-time limit (90 ns).
set flags [get_ports {above_uv above_ov}]
set_input_delay -clock clk -max 90 $flags
set_input_delay -clock clk -min 31 $flags

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

# rst_n is released by a register of the chip's reset logic on clk_logic.
# Its budget is 0 ns to 10 ns after the edge. The minimum of 0 assumes no
# clock-to-output delay, because that register's clock may arrive before the
# filter's, so the removal margin is the filter's own.
set_input_delay -clock clk -max 10 [get_ports rst_n]
set_input_delay -clock clk -min 0  [get_ports rst_n]

# ------------------------------------------------------------------------------
# Power-good output
# ------------------------------------------------------------------------------

# The digital controller samples pgood on the next clk_logic edge and keeps
# 20 ns of the period for its own logic and route. On the same edge it needs
# no more hold than its own tree gives it, so the minimum is 0.
set_output_delay -clock clk -max 20 [get_ports pgood]
set_output_delay -clock clk -min 0  [get_ports pgood]
