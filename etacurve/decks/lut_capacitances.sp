* etacurve device table of ${device}: capacitances from AC at 1 Hz, one copy of the device per
* drain level and driven terminal, so that one AC run gives a whole row of the table
.lib ${models} ${section}
.option ${options}
.temp ${temperature}
v_gate gate 0 0
v_gate_driven gate_driven 0 0 ac 1
${copies}
${saved}
.end
