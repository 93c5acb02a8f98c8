* DOVET cell harness: ${cell}
* outcome: inputs and supplies hold the stimulus; after each input edge the output crosses its thresholds and settles within 10 % of the rail
* outcome of a three_state_disable run: the output leaves its rail and settles at the pull's mid-rail level
${models}
.include "${netlist}"
* step control: ngspice's truncation-error control under a largest step set per run;
* chgtol at 1e-18 C because the default of 1e-14 C exceeds the charge of a femtofarad node
.options chgtol=1e-18 trtol=0.5
${options}

* supplies and wells
${supplies}

* inputs: the DC value sets the operating point, the PWL edges the transient
${inputs}

* output loads
${loads}

* three-state outputs: Bhold draws v(gate_NAME) siemens times (v(NAME) - v(hold_NAME)) from the
* output, zero when off; it holds, pulls to mid-rail or drives the output as the run sets it
${holds}

X1 ${nodes} ${cell}

* charge integrators: v(q_NAME) times the charge scale is the charge through source NAME
${integrators}

* Gear integration: the trapezoidal rule rings on the supply currents at
* 1000 samples a run and put internal energy out by up to 40 fJ at 113 fF.
.options method=gear

.option temp=${temperature}
${analysis}
.end
