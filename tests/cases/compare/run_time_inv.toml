# ----------------------------------------------------------------------------
# run_time_inv.toml
# Comparison reference: inv_1 at one corner with no committed index
# ----------------------------------------------------------------------------

kit    = "sky130_fd_sc_hd"
output = "build/lib"
cells  = ["sky130_fd_sc_hd__inv_1"]

[models]
typical = "tt"

[ngspice]
options = []

[[corner]]
name        = "tt_025C_1v80"
section     = "tt"
temperature = 25
vdd         = 1.80

# Table index: seconds and farads
[index]
size             = 7
first_slew       = 5e-12
first_load       = 0.5e-15
slew_margin      = 1.1
reference_slew   = 1e-10
passes           = 4
capacitance_slew = 1e-10
capacitance_load = 2e-15
