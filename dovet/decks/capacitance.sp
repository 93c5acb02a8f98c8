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

.option temp=${temperature}
${analysis}
.end
