peer check: sky130_fd_sc_hd__ebufn_2 three_state_enable after a drive and a disable
* ----------------------------------------------------------------------------
* peer_ebufn_2_enable_after_drive.sp
* Hand deck for one ebufn_2 enable edge that follows a drive, a disable and a pull
* ----------------------------------------------------------------------------
* ${section} models, ${temperature} C, ${vdd} V, TE_B slew ${slew} s (20 to 80 %), load ${load} F
* TE_B is low in the operating point, so the driver drives Z with A at ${a_start} V.
* TE_B rises at ${disable} s, a 100 ohm switch pulls Z to 0 V from ${pull} s, A is at
* ${vdd} V from ${a_move} s, the switch opens 10 ps before ${edge} s, and TE_B falls
* from ${edge} s over the full ramp ${ramp} s, so the driver drives Z up to ${vdd} V.

.lib "${pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" ${section}
.include "${pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* the cell netlist gives widths such as w=650000u, meant as micrometres
.option scale=1e-6
.options chgtol=1e-18
.temp ${temperature}

* supplies and wells
Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vvpb vpb 0 ${vdd}
Vvpwr vpwr 0 ${vdd}

* inputs
Va a 0 PWL(0 ${a_start} ${a_move} ${a_start} ${a_moved} ${vdd})
Vte_b te_b 0 PWL(0 0 ${disable} 0 ${disabled} ${vdd} ${edge} ${vdd} ${ramp_end} 0)

* load, and the pull of Z to 0 V through a switch closed from ${pull} s to 10 ps before ${edge} s
Cload z 0 ${load}
Vpull pull 0 PWL(0 0 ${pull} 0 ${pulled} 1 ${hold_end} 1 ${released} 0)
Spull z 0 pull 0 pullswitch
.model pullswitch sw(vt=0.5 vh=0 ron=100 roff=1e15)

X1 a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_2

.tran 1p ${stop} 0 1p

* Z just before the ramp, and Z at 20 % and 80 % of the swing
.meas tran output_before FIND v(z) AT=${edge}
.meas tran lower_cross WHEN v(z)=${lower} RISE=1 TD=${edge}
.meas tran upper_cross WHEN v(z)=${upper} RISE=1 TD=${edge}

.end
