# ------------------------------------------------------------------------------
# khucap_ctrl.sdc            timing constraints of the self-test sequencer
# ------------------------------------------------------------------------------
# Times in ns and loads in pF, as in the sky130_fd_sc_hd Liberty.

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# One conversion a period. Every phase of the front end is a fixed fraction of
# the period, and clk rises 0.05 T into it, inside ph1. The front end converts
# at up to 400 kS/s, so the logic is timed at that period, 2.5 us, where every
# budget below is tightest in ns.
set period 2500.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set soc_inputs     [get_ports st_start]
set analog_inputs  [get_ports {cmp_hi cmp_lo}]
set analog_outputs [get_ports {st_en st_up st_dn}]
set soc_outputs    [get_ports {st_done st_pass st_result[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n st_start pd}]

# The window latches drive about as weakly as the smallest inverter.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 $analog_inputs

# The front end's switch drivers and the window gate hang on each control.
set_load 0.050 $analog_outputs
set_load 0.020 $soc_outputs

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# st_start is launched by the SoC on the same clock. Half the period is left
# to the SoC, and it may change right at the edge.
set_input_delay -clock clk -max [expr {0.50 * $period}] $soc_inputs
set_input_delay -clock clk -min 0.0 $soc_inputs

# The window latches are strobed from 0.85 to 0.90 of the period after the clk
# rise and have resolved by the end of the strobe. They are reset when st_en
# falls, which is counted as right at the edge.
set_input_delay -clock clk -max [expr {0.90 * $period}] $analog_inputs
set_input_delay -clock clk -min 0.0 $analog_inputs

# rst_n and pd are asserted at any time and released through their two-flop
# synchronisers, so their paths are bounded without a hold check. The 5 ns
# bound only keeps the wires short, and it sets the worst setup slack.
set async_inputs [get_ports {rst_n pd}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 5.0
set_false_path -hold -from $async_inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The controls move the drive plates, which must settle while the reset
# switches still hold sns and vout. ph1e opens 0.425 of the period after the
# clk rise. The logic gets the first 0.20 of the period, and the plates and the
# reset loop the 0.225 left before ph1e opens (562 ns at 2.5 us).
# A control may change right at the edge, since ph2 fell 0.06 of the period
# before it and ph1 has been high since 0.0475 of the period before it.
set_output_delay -clock clk -max [expr {(1.0 - 0.20) * $period}] $analog_outputs
set_output_delay -clock clk -min 0.0 $analog_outputs

# The SoC reads the flag and result with half the period left to it.
set_output_delay -clock clk -max [expr {0.50 * $period}] $soc_outputs
set_output_delay -clock clk -min 0.0 $soc_outputs
