* DOVET delay, output slew and internal energy: ${cell}
* outcome: output crosses its thresholds and settles within 10 % of the rail after each edge
${models}
.include "${netlist}"
${options}

* edge timing and supply
.param vdd=${vdd} ramp_rise=${ramp_rise} ramp_fall=${ramp_fall}
.param first_edge=${first_edge} second_edge=${second_edge}
${parameters}

* supplies and wells
${supplies}

* inputs: rise at first_edge, fall at second_edge where low and high differ
${inputs}

* output loads
${loads}

X1 ${nodes} ${cell}

* charge integrators: v(q_NAME) times charge_scale is the charge through source NAME
${integrators}

* Gear integration: the trapezoidal rule rings on the supply currents at
* 1000 samples a run and put internal energy out by up to 40 fJ at 113 fF.
.options method=gear

.option temp=${temperature}
${analysis}
.end
