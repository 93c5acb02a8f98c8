# ----------------------------------------------------------------------------
# slew_guard.tcl
# Max slew check of a written library
# ----------------------------------------------------------------------------

# Every value comes from the environment, so a run without one stops
# here instead of checking a default.
foreach name {LIBRARY INPUT_SLEW LOAD_OVER LOAD_INSIDE LOAD_UNDER LOAD_PAST} {
    if {![info exists ::env(SLEW_GUARD_$name)]} {
        error "SLEW_GUARD_$name is not set"
    }
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

read_liberty $::env(SLEW_GUARD_LIBRARY)
read_verilog [file join [file dirname [file normalize [info script]]] slew_guard.v]
link_design  slew_guard

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

create_clock -name virtual -period 50
set_input_delay  0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(SLEW_GUARD_INPUT_SLEW) [all_inputs]

# net loads in library units
set_load $::env(SLEW_GUARD_LOAD_OVER)   [get_nets n_over]
set_load $::env(SLEW_GUARD_LOAD_INSIDE) [get_nets y_inside]
set_load $::env(SLEW_GUARD_LOAD_UNDER)  [get_nets y_under]
set_load $::env(SLEW_GUARD_LOAD_PAST)   [get_nets y_past]

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

puts "== max slew"
report_check_types -max_slew -violators -digits 4

puts "== path through n_over"
report_checks -through [get_pins u_sink/A] -fields {slew cap} -digits 4

puts "== end"
