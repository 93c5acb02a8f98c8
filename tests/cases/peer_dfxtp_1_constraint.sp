peer check: sky130_fd_sc_hd__dfxtp_1 clock-to-Q at data-to-clock separations
* ----------------------------------------------------------------------------
* peer_dfxtp_1_constraint.sp
* Hand deck for one setup or hold entry of dfxtp_1
* ----------------------------------------------------------------------------
* tt models, 25 C, 1.8 V, clock and data slew 90.83 ps (20 to 80 %, a full
* ramp of 151.38 ps), load 0.5 fF on Q
* CLK rises at 0.5 ns to store D = ${before} V, falls at 2.5 ns; D moves to
* ${settled} V at 3 ns and to ${final} V in a late edge whose 50 % crossing lies
* `sep` before the 50 % crossing of the measured CLK rise at 6 ns (after it
* when sep is negative)

.lib "${pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "${pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* the cell netlist gives widths such as w=650000u, meant as micrometres
.option scale=1e-6
.options method=gear
.temp 25

.param ramp=151.38p sep=1n
.param late={6n + ramp / 2 - sep - ramp / 2}

* supplies and wells
Vvgnd vgnd 0 0
Vvnb vnb 0 0
Vvpb vpb 0 1.8
Vvpwr vpwr 0 1.8

* clock: priming rise, fall, measured rise
Vclk clk 0 PWL(0 0 0.5n 0 {0.5n + ramp} 1.8 2.5n 1.8 {2.5n + ramp} 0 6n 0 {6n + ramp} 1.8 12n 1.8)

* data: stored level, settled level, late level
Vd d 0 PWL(0 ${before} 3n ${before} {3n + ramp} ${settled} {late} ${settled} {late + ramp} ${final} 12n ${final})

* load
Cload q 0 0.5f

X1 clk d vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfxtp_1

* the test fills in the names in braces; a doubled dollar sign is ngspice's own
.control
foreach separation ${separations}
  alterparam sep = $$separation
  reset
  tran 0.5p 9n 0 0.5p
  meas tran qstart FIND v(q) AT=5.99n
  meas tran qend FIND v(q) AT=9n
  meas tran tclk WHEN v(clk)=0.9 RISE=2
  let moved = abs(qend - qstart)
  if moved > 1.6
    meas tran tq WHEN v(q)=0.9 CROSS=LAST
    let delay = tq - tclk
    echo "separation $$separation qstart $$&qstart qend $$&qend delay $$&delay"
  else
    echo "separation $$separation qstart $$&qstart qend $$&qend delay none"
  end
end
.endc

.end
