# ======================================================================
# sar_logic.sdc  Timing constraints of the conversion logic
# ======================================================================

set period 62.5

set comparator_inputs [get_ports {cmpp cmpn}]
set analog_outputs    [get_ports {smp quiet dp[*] dn[*]}]
set data_outputs      [get_ports {data[*] valid}]
set async_inputs      [get_ports {rst_n mode}]

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Port drive and load
# ----------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------
# Comparator outputs
# ----------------------------------------------------------------------

# The comparator fires on the falling edge and resolves within about
# 20 ns. Another 5 ns is allowed for cmp_clk to leave the logic and
# reach it, and the decision is registered on the next rising edge.
set_input_delay -clock clk -clock_fall -max 25.0 $comparator_inputs

# Both outputs return to reset when cmp_clk falls after the rising edge
# that registers them. The 0.3 ns counts only the gate and the
# comparator's own reset, and leaves out the clock tree ahead of the
# gate, to err on the early side.
set_input_delay -clock clk -min 0.3 -add_delay $comparator_inputs

# ----------------------------------------------------------------------
# Analog core outputs
# ----------------------------------------------------------------------

# Switches and array bits must settle before the comparator fires on
# the falling edge. The drivers take up to 25 ns, which leaves
# 6.25 ns after the rising edge.
set_output_delay -clock clk -clock_fall -max 25.0 $analog_outputs
set_output_delay -clock clk -min 0.0 -add_delay $analog_outputs

# cmp_clk is the clock gated by deciding and leaves as data. deciding
# changes on the rising edge and must be at the gate 2 ns before the
# clock falls, so that cmp_clk cannot glitch.
set_output_delay -clock clk -clock_fall -max 2.0 [get_ports cmp_clk]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_clk]

# ----------------------------------------------------------------------
# Data outputs
# ----------------------------------------------------------------------

# The host registers data and valid on the next rising edge.
set_output_delay -clock clk -max 20.0 $data_outputs
set_output_delay -clock clk -min 0.0  $data_outputs

# ----------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------

# rst_n clears the reset synchroniser at once and mode enters its own
# synchroniser, so neither has a relation to clk. A bound without a
# hold check keeps their wires short.
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency 10.0 -from $async_inputs
set_false_path -hold -from $async_inputs
