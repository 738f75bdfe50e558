# Sequencer constraints

create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Five percent derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Decisions and reset from the core
# The SR latches change d1, d2 and db only after the rising edge, within the 100 ns that a
# TCMP decision takes, and hold them through the falling edge that captures them. The bench
# releases rst_n while the clock is high too. Both are given 150 ns from the rising edge.
set inputs [get_ports {rst_n d1 d2 db}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_input_delay -clock clk -max 150 $inputs
set_input_delay -clock clk -min 0 $inputs

# Controls to the core's pins
# The outputs must reach the core's pins within 5 ns of the falling edge, half of the 10 ns
# from the sequencer's edge to the DAC control at the capacitor, so the maximum output delay
# is the period less 5 ns. The core's drivers are level-sensitive and need no hold time.
set outputs [all_outputs]
set_load 0.01 $outputs
set_output_delay -clock clk -clock_fall -max 495 $outputs
set_output_delay -clock clk -clock_fall -min 0 $outputs
