* ${name}
* Current-source model of ${cell}, ${related_pin} to ${output} (${timing_sense}), at ${temperature} C, whose
* pull-up stack node ${stack} is a state of the model.
* Valid with side inputs ${side_text} and for supplies ${valid_text}.
* arc: ${related_pin} ${output} ${timing_sense}
* valid-supplies-mV: ${valid_mv}
* side-inputs: ${side_levels}
* temperature-C: ${temperature}
* stack-node: ${stack}
* Written by etacurve csm from ngspice runs of the kit's netlist; the tables sit beside this file.
* The static currents follow V(VPWR) as it moves, but the capacitive currents all return to VGND:
* the cell's coupling to VPWR (about 0.5 fF from inv_1's input) is not modelled.
* A circuit holding this model needs .option pivrel=1e-15, because the output's and the stack's rows
* hold only the small derivatives of their currents. Its operating point from all nodes at 0 V then
* warns of a singular matrix once and is completed by gmin stepping.
.subckt ${name} ${ports}
b_supply s_vdd 0 v = v(VPWR) - v(VGND)
b_in s_in 0 v = (v(${related_pin}) - v(VGND)) / max(v(VPWR) - v(VGND), 1e-3)
b_out s_out 0 v = (v(${output}) - v(VGND)) / max(v(VPWR) - v(VGND), 1e-3)
b_level s_level 0 v = (v(stack) - v(VGND)) / max(v(VPWR) - v(VGND), 1e-3)
* static currents at each fitted supply over the input, the output and the stack node
${static_tables}
* weights of the fitted supplies, linear in the supply between neighbours
${weights}
${blends}
* capacitances over the input, the output and the supply, with the stack node at its static level
${capacitance_tables}
b_pull_up VPWR VGND i = ${up_current}
b_net ${output} VGND i = ${down_current} - ${link_current}
* Rates of change through unit capacitors and their sense sources: a B-source's ddt() keeps its
* history from one transient to the next in a loaded circuit, so it is not used.
e_input_copy s_input 0 ${related_pin} VGND 1
c_input_rate s_input s_input_sense 1e-15
v_input_rate s_input_sense 0 0
e_output_copy s_output 0 ${output} VGND 1
c_output_rate s_output s_output_sense 1e-15
v_output_rate s_output_sense 0 0
e_stack_copy s_stack 0 stack VGND 1
c_stack_rate s_stack s_stack_sense 1e-15
v_stack_rate s_stack_sense 0 0
b_input ${related_pin} VGND i = v(t_caa) * i(v_input_rate) + v(t_cay) * i(v_output_rate) + v(t_cas) * i(v_stack_rate)
b_output ${output} VGND i = v(t_cya) * i(v_input_rate) + v(t_cyy) * i(v_output_rate) + v(t_cys) * i(v_stack_rate)
b_state stack VGND i = ${link_current} - ${up_current} + v(t_csa) * i(v_input_rate) + v(t_csy) * i(v_output_rate) + v(t_css) * i(v_stack_rate)
* Beyond the tables' range, where table3D holds its edge value with no slope, 1 uS pulls a node back
* so that Newton steps cannot strand it; within the range the guard carries nothing.
b_guard_output ${output} VGND i = 1e-6 * (max(v(${output}) - v(VGND) - 1.2 * v(s_vdd), 0) + min(v(${output}) - v(VGND) + 0.2 * v(s_vdd), 0))
b_guard_stack stack VGND i = 1e-6 * (max(v(stack) - v(VGND) - 1.1 * v(s_vdd), 0) + min(v(stack) - v(VGND) + 0.1 * v(s_vdd), 0))
.ends ${name}
