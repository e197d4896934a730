* ${name}
* Current-source model of ${cell}, ${related_pin} to ${output} (${timing_sense}), at ${temperature} C, whose
* states are the internal nodes of its output stage: ${states_text}.
* Valid with side inputs ${side_text} and for supplies ${valid_text}.
* arc: ${related_pin} ${output} ${timing_sense}
* valid-supplies-mV: ${valid_mv}
* side-inputs: ${side_levels}
* temperature-C: ${temperature}
* states: ${states}
* Written by etacurve csm from ngspice runs of each device group of the kit's netlist; the tables sit beside
* this file. B-sources sum each group's channel and body currents at its nodes, and the capacitive
* currents all return to VGND. A circuit holding this model needs .option pivrel=1e-15, as the
* playback deck explains.
.subckt ${name} ${ports}
b_supply s_vdd 0 v = v(VPWR) - v(VGND)
${normalised}
* weights of the fitted supplies, linear in the supply between neighbours
${weights}
* each group's tables over its moving terminals
${tables}
${blends}
* channel and body currents of each group
${currents}
* Rates of change through unit capacitors and their sense sources: a B-source's ddt() keeps its
* history from one transient to the next in a loaded circuit, so it is not used.
${rates}
${capacitive}
* Beyond the tables' range, where table3D holds its edge value with no slope, 1 uS pulls a node back
* so that Newton steps cannot strand it; within the range the guard carries nothing.
${guards}
.ends ${name}
