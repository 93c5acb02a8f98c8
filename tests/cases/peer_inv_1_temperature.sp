peer check: sky130_fd_sc_hd__inv_1 delay at one temperature and supply
* ----------------------------------------------------------------------------
* peer_inv_1_temperature.sp
* Hand deck for inv_1 delays at one point
* ----------------------------------------------------------------------------
* tt models, ${temperature} C, ${vdd} V. The input slew (20 to 80 %) is given
* as the full ramp ${ramp} s, slew / 0.6. A rises at 1 ns, so Y falls; A falls
* at 11 ns, so Y rises. Each edge has 10 ns to settle, far past any delay at
* this load.

.lib "${pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "${pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* the cell netlist gives widths such as w=650000u, meant as micrometres
.option scale=1e-6
.temp ${temperature}

* supplies and wells
Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vvpb vpb 0 ${vdd}
Vvpwr vpwr 0 ${vdd}

* input: rise at 1 ns, fall at 11 ns
Vin_a a 0 PWL(0 0 1n 0 '1n+${ramp}' ${vdd} 11n ${vdd} '11n+${ramp}' 0)

* load
Cload y 0 ${load}

X1 a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1

.options method=gear
.tran 0.5p 21n 0 2p

* 50 % crossings
.meas tran input_rise WHEN v(a)=${half} RISE=1
.meas tran output_fall WHEN v(y)=${half} FALL=1
.meas tran input_fall WHEN v(a)=${half} FALL=1
.meas tran output_rise WHEN v(y)=${half} RISE=1

.end
