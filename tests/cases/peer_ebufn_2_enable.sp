peer check: sky130_fd_sc_hd__ebufn_2 three_state_enable delay
* ----------------------------------------------------------------------------
* peer_ebufn_2_enable.sp
* Hand deck for one ebufn_2 enable edge with Z set by .ic
* ----------------------------------------------------------------------------
* tt models, 25 C, 1.8 V, TE_B slew 100 ps (20 to 80 %), load 10 fF, A = ${a_level} V
* .ic puts Z at ${start} V in the operating point, the other rail; TE_B falls
* from 1.8 V to 0 at 1 ns over a full ramp of 166.667 ps and Z is driven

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
Vte_b te_b 0 PWL(0 1.8 1n 1.8 1.166667n 0)

* load
Cload z 0 10f

X1 a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

.ic v(z)=${start}
.tran 1p 3n 0 1p

* Z before the edge, TE_B at 50 %, Z at 50 %
.meas tran output_before FIND v(z) AT=1n
.meas tran input_fall WHEN v(te_b)=0.9 FALL=1
.meas tran output_cross WHEN v(z)=0.9 ${sense}=1

.end
