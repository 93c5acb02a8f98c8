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

.option temp=${temperature}
${analysis}
.end
