peer check: sky130_fd_sc_hd__ebufn_2 three_state_disable delay
* ----------------------------------------------------------------------------
* peer_ebufn_2_disable.sp
* Hand deck for one ebufn_2 disable edge with a resistor to mid-rail
* ----------------------------------------------------------------------------
* tt models, 25 C, 1.8 V, TE_B slew 100 ps (20 to 80 %), load 10 fF, A = ${a_level} V
* TE_B rises from 0 to 1.8 V at 1 ns over a full ramp of 166.667 ps, so Z leaves
* its rail; a 300 kohm resistor to a 0.9 V source pulls it towards mid-rail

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

* inputs
Va a 0 ${a_level}
Vte_b te_b 0 PWL(0 0 1n 0 1.166667n 1.8)

* load and pull
Cload z 0 10f
Vmid mid 0 0.9
Rpull z mid 300k

X1 a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

.tran 1p 8n 0 1p

* Z at the start, TE_B at 50 %, and Z 10 % of the swing from its rail
.meas tran output_start FIND v(z) AT=0
.meas tran input_rise WHEN v(te_b)=0.9 RISE=1
.meas tran output_leaves WHEN v(z)=${level} ${sense}=1

.end
