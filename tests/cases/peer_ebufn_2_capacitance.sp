peer check: sky130_fd_sc_hd__ebufn_2 pin Z capacitance with the driver disabled
* ----------------------------------------------------------------------------
* peer_ebufn_2_capacitance.sp
* Hand deck charging Z of a disabled ebufn_2 from an ideal source
* ----------------------------------------------------------------------------
* tt models, 25 C, 1.8 V, TE_B = 1.8 V, A = ${a_level} V, no load
* Z rises from 0 to 1.8 V at 1 ns and falls back at 5 ns, each over a full
* ramp of 166.667 ps (100 ps from 20 to 80 %)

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

* inputs and the source on Z
Va a 0 ${a_level}
Vte_b te_b 0 1.8
Vz z 0 PWL(0 0 1n 0 1.166667n 1.8 5n 1.8 5.166667n 0)

X1 a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

.tran 1p 9n 0 1p

* charge of each edge, positive into the source
.meas tran charge_rise INTEG i(vz) FROM=1n TO=4.9n
.meas tran charge_fall INTEG i(vz) FROM=5n TO=9n

.end
