# Control logic constraints

current_design cdc_ctrl

# Conversion clock
set period 50000
set gap 500
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Comparator decisions
# The comparators are strobed inside the gap after the rising edge and their latches hold until
# the next strobe, so COMP changes only within 1 us after a rising edge.
set_input_delay -clock clk -max 1000 [get_ports {comp[*]}]
set_input_delay -clock clk -min 0 [get_ports {comp[*]}]

# Host inputs
# START and PD are taken to come from a host clocked by CLK that changes them on the rising edge
# and settles them within the gap. Released near a falling edge, PD would let some registers of
# the packet sequence leave reset on that edge and others not.
set_input_delay -clock clk -max $gap [get_ports {start pd}]
set_input_delay -clock clk -min 0 [get_ports {start pd}]

# Outputs
# Every output must settle within the non-overlap gap after the edge that launches it. The
# budget is therefore the period less the gap, counted to the same edge one period later.
# Nothing downstream latches them, so the hold side only asks that they move after the edge.
set falling_outputs [get_ports {sel[*] base_en rst1 rst2 dout[*] drdy}]
set_output_delay -clock clk -clock_fall -max [expr {$period - $gap}] $falling_outputs
set_output_delay -clock clk -clock_fall -min 0 $falling_outputs
set_output_delay -clock clk -max [expr {$period - $gap}] [get_ports exc_en]
set_output_delay -clock clk -min 0 [get_ports exc_en]

# Derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
