* etacurve chain playback ${name} at ${vdd} V and ${temperature} C
${header}
${netlist}
${models}
* The models' output rows hold only their currents' small derivatives, which ngspice's default
* relative pivot threshold of 1e-3 rejects at the operating point.
.option pivrel=1e-15
v_vpwr_cell vpwr_cell 0 ${vdd}
v_vpwr_model vpwr_model 0 ${vdd}
${sources}
${instances}
${loads}
${nodesets}
.end
