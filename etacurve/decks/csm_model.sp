* ${name}
* Current-source model of ${cell}, ${related_pin} to ${output} (${timing_sense}), at ${temperature} C.
* Valid with side inputs ${side_text} and for supplies ${valid_text}.
* arc: ${related_pin} ${output} ${timing_sense}
* valid-supplies-mV: ${valid_mv}
* side-inputs: ${side_levels}
* temperature-C: ${temperature}
* Written by etacurve csm from ngspice runs of the kit's netlist; the tables sit beside this file.
* The static currents follow V(VPWR) as it moves, but the capacitive currents all return to VGND:
* the cell's coupling to VPWR (about 0.5 fF from inv_1's input) is not modelled.
* A circuit holding this model needs .option pivrel=1e-15, because the output's row holds only the
* small derivatives of its currents. Its operating point from all nodes at 0 V then warns of a
* singular matrix at the output once and is completed by gmin stepping.
${subcircuit}