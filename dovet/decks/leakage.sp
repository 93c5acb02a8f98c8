* DOVET leakage per input state: ${cell}
* outcome: a DC operating point with every input at a rail
${models}
.include "${netlist}"
${options}

.param vdd=${vdd}
${parameters}

* supplies and wells
${supplies}

* inputs held at one state
${inputs}

X1 ${nodes} ${cell}

.option temp=${temperature}
${analysis}
.end
