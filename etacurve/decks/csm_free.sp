* etacurve functional screen of ${cell} and slew scale of ${scale_cell} at ${temperature} C
.lib ${models} ${section}
${netlist}
.option ${options}
.temp ${temperature}
v_vpwr vpwr 0 ${vdd}
${bias}
x_cell ${cell_ports} ${cell}
v_scale_a scale_a 0 pwl(${scale_source})
x_scale ${scale_ports} ${scale_cell}
c_scale scale_y 0 1e-15
.end
