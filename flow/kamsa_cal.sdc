# Timing constraints of the calibration FSM (rtl/kamsa_cal.sv), in ns and pF (the kit's Liberty units).
#
# The clock is STROBE, 20 MHz, 50 % duty; every flip-flop is active on its falling edge (25 ns), half a
# period after the latch decided on the rising edge.
create_clock -name strobe -period 50 -waveform {0 25} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks strobe]
# STROBE reaches the block through a kit inverter (sg13g2_inv_2 in the benches)
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports clk]

# dec: the latch's decision, valid within 3 ns of the rising edge (the t_decide row), through a kit
# buffer: at most 5 ns after the rising edge, at least 0.3 ns after it.
set_input_delay -clock strobe -max 5.0 [get_ports dec]
set_input_delay -clock strobe -min 0.3 [get_ports dec]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {dec rst_n}]

# rst_n is asynchronous and its release is not aligned with STROBE. Only wait_cnt's lowest bit changes
# on the first falling edge after the release, so a release close to that edge costs at most one strobe
# of the 48-strobe wait: no recovery or removal check is asked of it (its input delay only keeps the
# port constrained).
set_input_delay -clock strobe 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# The code and the flags drive kit inverters (about 3 fF) and the DAC's wiring: 10 fF each. They change
# on the falling edge and must be settled 15 ns before the next rising edge, 10 ns after their own edge
# (the FSM then ignores one whole strobe while the DAC settles).
set_output_delay -clock strobe -max 15.0 [all_outputs]
set_output_delay -clock strobe -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]

# 5 % on every delay, both ways: late paths 1.05 times slower, early ones 0.95 times faster.
set_timing_derate -late 1.05
set_timing_derate -early 0.95
