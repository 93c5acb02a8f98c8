* DOVET input pin capacitance: ${cell}
* outcome: the driven pin swings rail to rail and its source current settles after each edge
${models}
.include "${netlist}"
${options}

* edge timing and supply
.param vdd=${vdd} ramp_rise=${ramp_rise} ramp_fall=${ramp_fall}
.param first_edge=${first_edge} second_edge=${second_edge}
${parameters}

* supplies and wells
${supplies}

* inputs: the measured pin rises and falls, side pins hold a sensitising state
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
