# ----------------------------------------------------------------------------
# sweep_inv.toml
# inv_1 alone on the default sweep lines, for sweep tests
# ----------------------------------------------------------------------------

kit    = "sky130_fd_sc_hd"
output = "build/lib"
cells  = ["sky130_fd_sc_hd__inv_1"]

# Kit models: the combined library, typical section for the index set-up
[models]
typical = "tt"

# Extra ngspice options, one .options line each
[ngspice]
options = []

# Sign-off corners
[[corner]]
name        = "tt_025C_1v80"
section     = "tt"
temperature = 25
vdd         = 1.80

[[corner]]
name        = "tt_100C_1v80"
section     = "tt"
temperature = 100
vdd         = 1.80

[[corner]]
name        = "ss_n40C_1v60"
section     = "ss"
temperature = -40
vdd         = 1.60

[[corner]]
name        = "tt_n40C_1v20"
section     = "tt"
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

# Sweep: T line at the header's nom_voltage, V line at the reference
# temperature, low-V T line; held-out values lie between line points
[sweep]
section               = "tt"
reference_temperature = 25.0
extrapolated          = [-55.0, 150.0]

[[sweep.line]]
name       = "t_nominal"
variable   = "temperature"
first      = -40.0
last       = 125.0
step       = 5.0
paper_step = 1.0
held_out   = [-37.5, 37.5, 122.5]

[[sweep.line]]
name       = "v_reference"
variable   = "vdd"
first      = 1.45
last       = 1.95
step       = 0.025
paper_step = 0.010
held_out   = [1.4625, 1.7125, 1.9375]

[[sweep.line]]
name       = "t_low"
variable   = "temperature"
vdd        = 1.20
first      = -40.0
last       = 125.0
step       = 15.0
paper_step = 1.0
held_out   = [-32.5, 42.5, 117.5]
