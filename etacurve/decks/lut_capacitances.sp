* etacurve device table of ${device}: capacitances from AC at 1 Hz, two copies of the device per
* drain level, one with its gate driven and its source in quadrature, one with its drain driven,
* so that one AC run gives a whole row of the table
.lib ${models} ${section}
.option ${options}
.temp ${temperature}
v_gate gate 0 0
v_gate_driven gate_driven 0 0 ac 1
${copies}
${saved}
.end
