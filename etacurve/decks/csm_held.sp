* etacurve CSM sweep of ${cell} at ${temperature} C, every node of the arc held
.lib ${models} ${section}
${netlist}
.option ${options}
.temp ${temperature}
v_vpwr vpwr 0 ${vdd}
v_vgnd vgnd 0 0
${bias}
${drives}
x_held ${ports} ${instance}
.end
