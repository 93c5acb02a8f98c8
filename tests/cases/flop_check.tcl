# ----------------------------------------------------------------------------
# flop_check.tcl
# Setup, hold and clock-to-Q of a written flip-flop in OpenSTA
# ----------------------------------------------------------------------------

if {![info exists ::env(FLOP_CHECK_LIBRARY)]} {
    error "FLOP_CHECK_LIBRARY is not set"
}

read_liberty $::env(FLOP_CHECK_LIBRARY)
read_verilog [file join [file dirname [file normalize [info script]]] flop_check.v]
link_design  flop_check

# clock and data of 100 ps slew
create_clock -name clk -period 10 [get_ports clk]
set_input_delay  1 -clock clk [get_ports d]
set_output_delay 1 -clock clk [get_ports q]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [get_ports q]

puts "== setup"
report_checks -path_delay max -to [get_pins u_flop/D] -digits 4
puts "== hold"
report_checks -path_delay min -to [get_pins u_flop/D] -digits 4
puts "== clock to q"
report_checks -path_delay max -from [get_pins u_flop/CLK] -digits 4
puts "== end"
