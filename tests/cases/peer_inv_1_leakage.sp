peer check: sky130_fd_sc_hd__inv_1 leakage with A low and A high
* ----------------------------------------------------------------------------
* peer_inv_1_leakage.sp
* Hand deck for inv_1 leakage in both input states
* ----------------------------------------------------------------------------
* tt models, 25 C, 1.8 V, operating point only
* One inverter per input state, each on power and n-well sources of its own,
* so the supply currents of the two states are read apart.

.lib "${pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "${pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* the cell netlist gives widths such as w=650000u, meant as micrometres
.option scale=1e-6
.temp 25

* ground and p-well
Vvgnd vgnd 0 0
Vvnb  vnb  0 0

* A low, Y high
Vvpb_low  vpb_low  0 1.8
Vvpwr_low vpwr_low 0 1.8
Va_low    a_low    0 0
Xlow a_low vgnd vnb vpb_low vpwr_low y_low sky130_fd_sc_hd__inv_1

* A high, Y low
Vvpb_high  vpb_high  0 1.8
Vvpwr_high vpwr_high 0 1.8
Va_high    a_high    0 1.8
Xhigh a_high vgnd vnb vpb_high vpwr_high y_high sky130_fd_sc_hd__inv_1

.op

* supply currents, positive into each source
* The block runs the analysis and quits, because batch mode would otherwise
* run .op a second time and print the parameters of every device.
.control
run
let current_vpwr_low  = i(vvpwr_low)
let current_vpb_low   = i(vvpb_low)
let current_vpwr_high = i(vvpwr_high)
let current_vpb_high  = i(vvpb_high)
print current_vpwr_low
print current_vpb_low
print current_vpwr_high
print current_vpb_high
quit
.endc

.end
