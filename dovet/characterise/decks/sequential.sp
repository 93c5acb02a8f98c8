* DOVET flip-flop harness: ${cell}
* outcome: a first clock edge sets the output, the data moves, and after the measured clock edge the output either captures (crosses its thresholds, settles within 10 % of the rail) or holds its rail
${models}
.include "${netlist}"
* step control: ngspice's truncation-error control under a largest step set per run;
* chgtol at 1e-18 C because the default of 1e-14 C exceeds the charge of a femtofarad node
.options chgtol=1e-18 trtol=0.5
${options}

* supplies and wells
${supplies}

* inputs: the clock carries a priming edge, a fall and the measured edge; the data a settled edge and a late one
${inputs}

* output loads
${loads}

X1 ${nodes} ${cell}

* charge integrators: v(q_NAME) times the charge scale is the charge through source NAME
${integrators}

* Gear integration, as in the cell harness
.options method=gear

.option temp=${temperature}
${analysis}
.end
