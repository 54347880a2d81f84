current_design kursa_pointer

# CLOCK
# The write side runs on the rising edge and the read sequencer on the falling edge, so paths
# between them have half a period.
create_clock -name clk -period 25.0 -waveform {0 12.5} [get_ports clk]

# INPUTS
# trigger, latency and three_cell come from outside the column, launched on the rising edge;
# 5 ns stands for the sender's clock-to-output and the wiring.
set_input_delay 5.0 -clock clk [get_ports {trigger latency[*] three_cell}]

# rst_n is timed, not false: it is released while the clock is low, as in the benches, so its
# delay counts from the falling edge and recovery to the rising edge has about 10 ns.
set_input_delay 2.0 -clock clk -clock_fall [get_ports rst_n]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# OUTPUTS
# The write selects must settle inside the drivers' blanking window, from the logic's rising
# edge to the next cell's BP closing: 1.84 ns at tt, 2.10 to 2.72 ns at the corners at 1.08 V
# and 1.39 ns at ff_hot in the drivers bench. 0.3 ns is kept for the drivers' gate. This bound
# is the 1.08 V corners' and holds at the slow Liberty corner; flow/sta.tcl times the fast
# corner against the ff_hot window.
set_output_delay -max 23.2 -clock clk [get_ports {wsel[*] wsel_n[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {wsel[*] wsel_n[*]}]

# The other outputs settle 3 ns before the opposite edge, where the other side of the column
# switches.
set_output_delay 3.0 -clock clk -clock_fall [get_ports error]
set_output_delay 3.0 -clock clk [get_ports {rsel_n[*] xfer valid read_address[*]}]
set_load 0.02 [all_outputs]
