# Pregap controller constraints

# Test clock
create_clock -name tck -period 1000 [get_ports tck]

# The tester's edges take 5 ns through the channel resistance. That is beyond
# the fast library's 1.5 ns limit, so the input buffers show slew violations.
set_input_transition 5 [all_inputs]

# TEN and TDI change on the falling edge of TCK, 500 ns after the rising edge.
# Allow 100 ns either side for tester skew and the slow edges at the VRR level.
set_input_delay -clock tck -max 600 [get_ports {ten tdi}]
set_input_delay -clock tck -min 400 [get_ports {ten tdi}]

# VRR_OK comes from the pre-regulator with no relation to TCK. It is given an
# arrival at the TCK edge only so that the bound applies. Its release must
# reach every flip-flop within 20 ns, and it has no removal check.
set_input_delay -clock tck 0 [get_ports vrr_ok]
set_max_delay 20 -ignore_clock_latency -from [get_ports vrr_ok]
set_false_path -hold -from [get_ports vrr_ok]

# TRIM pins are static straps from the host. They are launched at the TCK
# edge so that the trim mux is held to the same 100 ns as the registers.
set_input_delay -clock tck 0 [get_ports {trim_pin[*]}]

# Switch inverters in the mux and core, with their wires
set_load 0.02 [all_outputs]

# The switches take no clock. Each output must settle within 100 ns of the
# TCK edge, far inside the 1 ms that the test pin takes to settle.
set_output_delay -clock tck -max 900 [all_outputs]
set_output_delay -clock tck -min 0 [all_outputs]

# Derate cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
