* DOVET cell harness: ${cell}
* outcome: inputs and supplies hold the stimulus; after each input edge the output crosses its thresholds and settles within 10 % of the rail
${models}
.include "${netlist}"
${options}

* supplies and wells
${supplies}

* inputs: the DC value sets the operating point, the PWL edges the transient
${inputs}

* output loads
${loads}

X1 ${nodes} ${cell}

* charge integrators: v(q_NAME) times the charge scale is the charge through source NAME
${integrators}

* Gear integration: the trapezoidal rule rings on the supply currents at
* 1000 samples a run and put internal energy out by up to 40 fJ at 113 fF.
.options method=gear

.option temp=${temperature}
${analysis}
.end
