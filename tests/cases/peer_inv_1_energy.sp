peer check: sky130_fd_sc_hd__inv_1 rising output energy and delay
* ----------------------------------------------------------------------------
* peer_inv_1_energy.sp
* Hand deck for one inv_1 rising output
* ----------------------------------------------------------------------------
* tt models, 25 C, 1.8 V, input slew 100 ps (20 to 80 %), load 10 fF
* A falls from 1.8 V to 0 at 1 ns over a full ramp of 166.667 ps, so Y rises
* rise window: 1 ns to 2.166667 ns, the ramp plus 1 ns of settling

.lib "${pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "${pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* the cell netlist gives widths such as w=650000u, meant as micrometres
.option scale=1e-6
.temp 25

* supplies and wells
Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vvpb vpb 0 1.8
Vvpwr vpwr 0 1.8

* input
Vin_a a 0 PWL(0 1.8 1n 1.8 1.166667n 0)

* load
Cload y 0 10f

X1 a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1

.tran 1p 2.3n 0 1p

* supply charge over the rise window, positive into each source
.meas tran charge_vpwr INTEG i(vvpwr) FROM=1n TO=2.166667n
.meas tran charge_vpb INTEG i(vvpb) FROM=1n TO=2.166667n

* initial supply currents, with A high and Y low
.meas tran current_vpwr FIND i(vvpwr) AT=0
.meas tran current_vpb FIND i(vvpb) AT=0

* 50 % crossings
.meas tran input_fall WHEN v(a)=0.9 FALL=1
.meas tran output_rise WHEN v(y)=0.9 RISE=1

.end
