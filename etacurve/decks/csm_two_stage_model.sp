* ${name}
* Current-source model of ${cell}, ${related_pin} to ${output} (${timing_sense}), at ${temperature} C, in two
* stages joined at the cell's internal net ${internal}, each stage a model of its own.
* Valid with side inputs ${side_text} and for supplies ${valid_text}.
* arc: ${related_pin} ${output} ${timing_sense}
* valid-supplies-mV: ${valid_mv}
* side-inputs: ${side_levels}
* temperature-C: ${temperature}
* internal-net: ${internal}
* Written by etacurve csm from ngspice runs of each stage's devices as the kit's netlist writes them;
* the tables sit beside this file. The capacitive currents all return to VGND.
* A circuit holding this model needs .option pivrel=1e-15, because the internal net's and the
* output's rows hold only the small derivatives of their currents.
.subckt ${name} ${ports}
${stages}
.ends ${name}
${subcircuits}
