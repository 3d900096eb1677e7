# ----------------------------------------------------------------------------
# constraint.sdc  --  timing constraints of sar_ctrl
# ----------------------------------------------------------------------------
current_design sar_ctrl

# ---------------------------------------------------------------- clocks
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# comp_clk is clk inverted and gated by the fire_held latch, so it rises at
# the falling edge of clk in the last clock of a step. It is created on the
# port, which every layout keeps under that name, and -combinational keeps
# its latency off the path through the latch.
create_generated_clock -name comp_clk -source [get_ports clk] -combinational -invert \
    [get_ports comp_clk]

# ---------------------------------------------------------------- drivers and loads
set data_inputs [get_ports {rst_n en slow comp}]
set data_outputs [get_ports {track precharge up[*] dn[*] dout[*] drdy}]

set_input_transition 0.2 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# ---------------------------------------------------------------- inputs
# rst_n is asserted at any time but released by the microcontroller on clk,
# so its recovery and removal are timed with the same budget as en and slow.
set_input_delay -clock clk -max 10.0 [get_ports {rst_n en slow}]
set_input_delay -clock clk -min 0.1  [get_ports {rst_n en slow}]

# The comparator's decision is valid at most 10 ns after comp_clk rises and
# holds in its output latch until comp_clk rises again.
set_input_delay -clock comp_clk -max 10.0 [get_ports comp]
set_input_delay -clock comp_clk -min 0.3  [get_ports comp]

# ---------------------------------------------------------------- outputs
set_output_delay -clock clk -max 5.0  [get_ports {track precharge up[*] dn[*]}]
set_output_delay -clock clk -max 10.0 [get_ports {dout[*] drdy}]
set_output_delay -clock clk -min 0.0  $data_outputs

# ---------------------------------------------------------------- comparator clock gate
# fire_held must hold still while clk is low, or comp_clk gets a runt pulse.
# OpenSTA infers no gating check on the nor2b that drives comp_clk, so two
# data checks stand in for it. The gate is found from the port back through
# any buffers, because its instance name comes from synthesis.
set gate_output [get_pins -of_objects [get_nets comp_clk] -filter "direction == output"]
while {[get_property [get_lib_cells -of_objects [get_cells -of_objects $gate_output]] is_buffer]} {
    set buffer_input [get_pins -of_objects [get_cells -of_objects $gate_output] -filter "direction == input"]
    set gate_output [get_pins -of_objects [get_nets -of_objects $buffer_input] -filter "direction == output"]
}
set gate [get_cells -of_objects $gate_output]
if {![string match sg13g2_nor2b_* [get_property $gate ref_name]]} {
    error "comp_clk is driven by [get_property $gate ref_name], not by the nor2b that its gating checks expect"
}
set gate_clock  [get_pins -of_objects $gate -filter "lib_pin_name == A"]
set gate_enable [get_pins -of_objects $gate -filter "lib_pin_name == B_N"]

set_data_check -fall_from $gate_clock -to $gate_enable -setup 0.0
set_data_check -rise_from $gate_clock -to $gate_enable -hold 0.0

# A data check is zero-cycle. The enable changes after the rise of clk that
# opens the latch, so its setup is moved on to the fall that follows, and
# its hold is kept at that same rise.
set_multicycle_path -setup 1  -through $gate_enable
set_multicycle_path -hold  -1 -through $gate_enable
