* etacurve playback of ${cell} at ${vdd} V and ${temperature} C
${header}
${netlist}
${models}
${pivots}
${supplies}
${sources}
${instances}
${nodesets}
.end
