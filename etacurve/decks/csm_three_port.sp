.subckt ${name} ${related_pin} ${second} ${output} VPWR VGND
b_supply s_vdd 0 v = v(VPWR) - v(VGND)
b_in s_in 0 v = (v(${related_pin}) - v(VGND)) / max(v(VPWR) - v(VGND), 1e-3)
b_gate s_second 0 v = (v(${second}) - v(VGND)) / max(v(VPWR) - v(VGND), 1e-3)
b_out s_out 0 v = (v(${output}) - v(VGND)) / max(v(VPWR) - v(VGND), 1e-3)
* static currents and capacitances at each fitted supply over the two gates and the output
${tables}
* weights of the fitted supplies, linear in the supply between neighbours
${weights}
${blends}
b_pull_up VPWR VGND i = ${up_current}
b_net ${output} VGND i = ${down_current} - ${up_current}
* Rates of change through unit capacitors and their sense sources: a B-source's ddt() keeps its
* history from one transient to the next in a loaded circuit, so it is not used.
e_input_copy s_input 0 ${related_pin} VGND 1
c_input_rate s_input s_input_sense 1e-15
v_input_rate s_input_sense 0 0
e_second_copy s_second_node 0 ${second} VGND 1
c_second_rate s_second_node s_second_sense 1e-15
v_second_rate s_second_sense 0 0
e_output_copy s_output 0 ${output} VGND 1
c_output_rate s_output s_output_sense 1e-15
v_output_rate s_output_sense 0 0
b_input ${related_pin} VGND i = v(t_caa) * i(v_input_rate) + v(t_can) * i(v_second_rate) + v(t_cay) * i(v_output_rate)
b_second ${second} VGND i = v(t_cna) * i(v_input_rate) + v(t_cnn) * i(v_second_rate) + v(t_cny) * i(v_output_rate)
b_output ${output} VGND i = v(t_cya) * i(v_input_rate) + v(t_cyn) * i(v_second_rate) + v(t_cyy) * i(v_output_rate)
* Beyond the tables' range, where table3D holds its edge value with no slope, 1 uS pulls a node back
* so that Newton steps cannot strand it; within the range the guard carries nothing.
b_guard_output ${output} VGND i = 1e-6 * (max(v(${output}) - v(VGND) - 1.2 * v(s_vdd), 0) + min(v(${output}) - v(VGND) + 0.2 * v(s_vdd), 0))
.ends ${name}
