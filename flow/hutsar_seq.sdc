# ------------------------------------------------------------------------------------------
# hutsar_seq.sdc    Timing constraints of the sequencer
# ------------------------------------------------------------------------------------------

current_design hutsar_seq

# ---- Clock ---------------------------------------------------------------------------------

# Constrained at 32 MHz, the 2 MS/s stretch mode, so that the 16 MHz of 1 MS/s has twice the
# margin and one layout serves both.
set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- Derate --------------------------------------------------------------------------------

# Every cell and net delay 5 % fast on early paths and 5 % slow on late ones, so that the
# flow's repairs already see what the routed design is judged with.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Drivers and loads ---------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]
# Each output carries its driver's gates and up to about 200 um of wire into the array.
set_load 0.04 [all_outputs]

# ---- Inputs --------------------------------------------------------------------------------

# cmp is launched by this block's own strobe and settles within the comparator's 10 ns
# decision-time limit plus about 2 ns of strobe and SR-latch path.
set_input_delay -clock clk -max 12.0 [get_ports cmp]
# The SR latch holds cmp until the next decision, which takes more than 1 ns after the strobe.
set_input_delay -clock clk -min 1.0  [get_ports cmp]

# rst_n is asserted at any time but released by the chip's reset logic on CLK, within half a
# period, since the sequencer has no synchroniser of its own.
set_input_delay -clock clk -max [expr {$clk_period / 2}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# ---- Outputs -------------------------------------------------------------------------------

# The controls must settle within 6.25 ns of the edge, leaving 25 ns of the cycle to the
# array's break-before-make drivers and the charge sharing behind them.
set_output_delay -clock clk -max 25.0 [all_outputs]
# The array's drivers are combinational, so an output may change right at the edge.
set_output_delay -clock clk -min 0.0  [all_outputs]
