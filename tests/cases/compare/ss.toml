# ----------------------------------------------------------------------------
# ss.toml
# Comparison candidate: the ss model section at every corner
# ----------------------------------------------------------------------------

kit    = "sky130_fd_sc_hd"
output = "build/lib"
cells  = [
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__a222oi_1",
]

# Kit models: the combined library, typical section for the index set-up
[models]
typical = "tt"

# Extra ngspice options, one .options line each
[ngspice]
options = []

# Sign-off corners
[[corner]]
name        = "ss_025C_1v80"
section     = "ss"
temperature = 25
vdd         = 1.80

[[corner]]
name        = "ss_100C_1v80"
section     = "ss"
temperature = 100
vdd         = 1.80

[[corner]]
name        = "ss_n40C_1v60"
section     = "ss"
temperature = -40
vdd         = 1.60

[[corner]]
name        = "ss_n40C_1v20"
section     = "ss"
temperature = -40
vdd         = 1.20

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
