* etacurve device table of ${device}: drain current over one nested DC sweep
.lib ${models} ${section}
.option ${options}
.temp ${temperature}
v_gate_index gate_index 0 0
v_drain_index drain_index 0 0
b_gate gate 0 v = ${gate_level}
b_drain drain_held 0 v = ${drain_level}
v_drain drain_held drain 0
${device_line}
.end
