# Timing of the routed sequencer at one corner, run as: sta -no_init -exit flow/corner_timing.tcl
# with SEQ_LIB, SEQ_NETLIST, SEQ_SPEF and SEQ_SDC set

read_liberty $::env(SEQ_LIB)
read_verilog $::env(SEQ_NETLIST)
link_design rimdet_seq
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]

# Sign-off derate, set again in case the SDC changes
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every endpoint must be constrained
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -violators

puts "worst_setup_slack [format %.4f [worst_slack -max]]"
puts "worst_hold_slack [format %.4f [worst_slack -min]]"
