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
# and settles them within the gap. Released near a clock edge, PD would let some registers of
# the packet sequence leave reset on that edge and others not.
set_input_delay -clock clk -max $gap [get_ports {start pd}]
set_input_delay -clock clk -min 0 [get_ports {start pd}]

# Outputs
# Each output must settle before the analog event that first uses it, timed by the phases bench from
# CLK at the phase generator at the earliest corner, ff_hv_cold of make crossed (ff_hot of the locked
# corners is later by 3 to 7 ns): the plates move 92.5 ns after CLK falls, PHI1 rises 39.4 ns and
# PHI1P 59.7 ns after CLK rises. The margin covers the output's edge into the analog gates, which the
# co-simulation bridge takes as 1 ns of delay and 1 ns of edge.
# Nothing downstream latches them, so the hold side only asks that they move after the edge.
set margin 10
set plates_ns 92
set phi1_ns 39
set phi1p_ns 59

# SEL and BASE_EN set the plate drivers when PHI2 rises. They are captured on the same falling edge
# that launches them, written as one period less the budget.
set plate_outputs [get_ports {sel[*] base_en}]
set_output_delay -clock clk -clock_fall -max [expr {$period - ($plates_ns - $margin)}] $plate_outputs
set_output_delay -clock clk -clock_fall -min 0 $plate_outputs

# RST1 and RST2 open the reset windows with PHI1, and EXC_EN sets the excitation driver with PHI1P
set_output_delay -clock clk -max [expr {$period - ($phi1_ns - $margin)}] [get_ports {rst1 rst2}]
set_output_delay -clock clk -min 0 [get_ports {rst1 rst2}]
set_output_delay -clock clk -max [expr {$period - ($phi1p_ns - $margin)}] [get_ports exc_en]
set_output_delay -clock clk -min 0 [get_ports exc_en]

# DOUT and DRDY move on the falling edge and are read by the host on the next rising edge of CLK,
# which takes them within the gap like START and PD
set_output_delay -clock clk -max $gap [get_ports {dout[*] drdy}]
set_output_delay -clock clk -min 0 [get_ports {dout[*] drdy}]

# Derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
