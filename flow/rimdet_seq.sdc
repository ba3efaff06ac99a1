# Sequencer constraints, read by the flow and by the corner timing of benches/seq_flow.py

# Bench clock, 25 MHz
create_clock -name CLK -period 40 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_clock_transition 0.15 [get_clocks CLK]

# Clock gate
# OpenSTA times the enable latch as a latch and infers the gating check on the AND gate after it. The
# margins make sure that run settles while CLK is low, well clear of the edge that opens the gate.
set_clock_gating_check -setup 0.2 -hold 0.1

# Drivers and loads
# LOS goes off the macro and to the tap-select shifter (about 30 fF), pd and pre each to a level
# shifter on VDDA (about 10 fF).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 [get_ports LOS]
set_load 0.01 [get_ports {pd pre}]
set_max_transition 1.5 [current_design]

# Switch controls
# pd and pre leave flops and reach the analog switches through shifters with no clock, so we leave
# them a quarter of the period.
set_output_delay -clock CLK -max 10 [get_ports {pd pre}]
set_output_delay -clock CLK -min 0 [get_ports {pd pre}]

# Asynchronous ports
# EN, ack, signal and LOS have no clock outside. They get zero delays on CLK only so that OpenSTA
# times their paths, and the exceptions below set what is checked.
set_input_delay 0 -clock CLK [get_ports {EN ack signal}]
set_output_delay 0 -clock CLK [get_ports LOS]

# Loss of signal
# Every path to LOS, from signal and ack through gates alone and from the phase flops, gets 5 ns,
# which is small against the macro's 3 us response. Its users have no clock, so it has no hold check.
set_max_delay 5 -to [get_ports LOS]
set_false_path -hold -to [get_ports LOS]

# Reset and ack synchroniser
# EN only resets and releases the flops. A release near a CLK edge is safe because the phase flops
# keep their reset values until en_sync rises two edges later, so removal is false and recovery keeps
# a bound of a quarter period for the skew of the release. ack is a level from the VDDA side into its
# own synchroniser and, unsynchronised, into done, with the same bound and no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports {EN ack}] -to [all_registers -data_pins]
set_false_path -hold -from [get_ports {EN ack}]

# Sign-off derate, also seen by the flow's repair
set_timing_derate -early 0.95
set_timing_derate -late 1.05
