* etacurve ${cell} at ${corner}
.lib ${models} ${section}
${netlist}
.option ${options}
.temp ${temperature}
v_supply vpwr 0 ${vdd}
${sources}
x_dut ${ports} ${cell}
${loads}
.end
