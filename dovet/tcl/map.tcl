# ----------------------------------------------------------------------------
# map.tcl
# Yosys mapping of a design onto a Liberty library
# ----------------------------------------------------------------------------

yosys -import

# inputs
foreach name {DOVET_VERILOG DOVET_TOP DOVET_LIBERTY DOVET_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl: environment variable $name is not set"
    }
}

set verilog $::env(DOVET_VERILOG)
set top     $::env(DOVET_TOP)
set liberty $::env(DOVET_LIBERTY)
set netlist $::env(DOVET_NETLIST)

# read
read_verilog $verilog
read_liberty -lib $liberty

# synthesise
synth -flatten -top $top

# map
abc -liberty $liberty
opt_clean -purge

# report
stat -liberty $liberty

# Write gate primitives as instances, not expressions, so that any cell
# abc left unmapped shows up as a $ type in the netlist check.
write_verilog -noattr -noexpr $netlist
