# elv_pipe2 has no clock. Every port is a handshake signal or bundled data, timed from the sender's edge.
set_input_delay 0 [get_ports {RIN AOUT RESETN DIN[*]}]
set_input_transition 0.1 [all_inputs]
set_load 0.05 [get_ports {AIN ROUT DOUT[*]}]

# LOOPS
# The acknowledge inputs close a loop through both controllers. Only the forward arcs carry bundled timing.
set_disable_timing -from B -to Q [get_cells {u_ctl1 u_ctl2}]
set_false_path -from [get_ports RESETN]

# DATA, LATEST
# OpenSTA checks the latch setup against these, so each bound holds the setup time and the wire.
set_max_delay 0.2 -from [get_ports {DIN[*]}] -to [get_pins {u_lat1_*/D}]
set_max_delay 0.2 -from [get_pins {u_lat1_*/Q}] -to [get_pins {u_lat2_*/D}]
set_max_delay 0.05 -from [get_pins {u_lat2_*/Q}] -to [get_ports {DOUT[*]}]

# REQUESTS, EARLIEST RISE
# The latch D to Q delay at tt with 10% added, and the setup at the stage 1 latches.
set_min_delay 0.15 -rise_from [get_ports RIN] -rise_to [get_pins u_ctl1/A]
set_min_delay 0.30 -rise_from [get_pins u_ctl1/Q] -rise_to [get_pins u_ctl2/A]
# ROUT waits for both elv_dly_l4 branches. Its direct input from u_ctl2 only lets it fall early.
set_min_delay 0.40 -rise_from [get_pins u_ctl2/Q] -through [get_pins {u_rout_lo/Y u_rout_hi/Y}] -rise_to [get_ports ROUT]
