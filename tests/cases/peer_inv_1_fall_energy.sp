peer check: sky130_fd_sc_hd__inv_1 falling output energy and delay
* ----------------------------------------------------------------------------
* peer_inv_1_fall_energy.sp
* Hand deck for one inv_1 falling output
* ----------------------------------------------------------------------------
* tt models, 25 C, 1.8 V, input slew 100 ps (20 to 80 %), load 10 fF
* A rises from 0 to 1.8 V at 1 ns over a full ramp of 166.667 ps, so Y falls
* fall window: 1 ns to 2.166667 ns, the ramp plus 1 ns of settling
* The load discharges to ground, so none of its charge passes a supply.

.lib "${pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "${pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* the cell netlist gives widths such as w=650000u, meant as micrometres
.option scale=1e-6
.temp 25

* supplies and wells
Vvgnd vgnd 0 0
Vvnb  vnb  0 0
Vvpb  vpb  0 1.8
Vvpwr vpwr 0 1.8

* input
Vin_a a 0 PWL(0 0 1n 0 1.166667n 1.8)

* load
Cload y 0 10f

X1 a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1

.tran 1p 2.3n 0 1p

* supply charge over the fall window, positive into each source
.meas tran charge_vpwr INTEG i(vvpwr) FROM=1n TO=2.166667n
.meas tran charge_vpb  INTEG i(vvpb)  FROM=1n TO=2.166667n

* settled supply currents, with A high and Y low
.meas tran current_vpwr FIND i(vvpwr) AT=2.166667n
.meas tran current_vpb  FIND i(vvpb)  AT=2.166667n

* 50 % crossings
.meas tran input_rise  WHEN v(a)=0.9 RISE=1
.meas tran output_fall WHEN v(y)=0.9 FALL=1

.end
