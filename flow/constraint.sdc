# CLOCK
create_clock -name load -period 2.0 [get_ports load]

# INPUTS
# The steering bench drives every pin through 500 ohm with 50 ps edges, and
# changes code 0.5 ns before load rises.
set_input_transition 0.05 [all_inputs]
set_input_delay -clock load 1.5 [get_ports {code[*]}]

# rst_n clears the flip-flops asynchronously. The steering bench releases it
# 0.5 ns after a rising edge of load, and no later than a code change, so its
# release is held to recovery and removal checks over that window.
set_input_delay -clock load -min 0.5 [get_ports rst_n]
set_input_delay -clock load -max 1.5 [get_ports rst_n]

# OUTPUTS
# Each state bit drives one switch driver. Its input reads 31 fF at 0 V, 27 fF
# at 1.2 V and 90 fF at mid swing in ngspice at tt (1 GHz), so the mid-swing
# value is taken, plus 10 fF for an assumed 50 um of wire.
set_load 0.1 [all_outputs]

# The switch drivers are not clocked, so the state only has to settle within its slot.
set_output_delay -clock load 0.0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
