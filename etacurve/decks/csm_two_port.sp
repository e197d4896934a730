.subckt ${name} ${ports}
b_supply s_vdd 0 v = v(VPWR) - v(VGND)
b_in s_in 0 v = (v(${related_pin}) - v(VGND)) / max(v(VPWR) - v(VGND), 1e-3)
b_out s_out 0 v = (v(${output}) - v(VGND)) / max(v(VPWR) - v(VGND), 1e-3)
a_up s_in s_out s_vdd %v(t_up) ${name}__up
a_down s_in s_out s_vdd %v(t_down) ${name}__down
a_ci s_in s_out s_vdd %v(t_ci) ${name}__ci
a_co s_in s_out s_vdd %v(t_co) ${name}__co
a_cm s_in s_out s_vdd %v(t_cm) ${name}__cm
a_cd s_in s_out s_vdd %v(t_cd) ${name}__cd
.model ${name}__up table3d (order=2 file="${up_file}")
.model ${name}__down table3d (order=2 file="${down_file}")
.model ${name}__ci table3d (order=2 file="${ci_file}")
.model ${name}__co table3d (order=2 file="${co_file}")
.model ${name}__cm table3d (order=2 file="${cm_file}")
.model ${name}__cd table3d (order=2 file="${cd_file}")
b_pull_up VPWR VGND i = ${up_current}
b_net ${output} VGND i = ${down_current} - ${up_current}
* Rates of change through unit capacitors and their sense sources: a B-source's ddt() keeps its
* history from one transient to the next in a loaded circuit, so it is not used.
e_input_copy s_input 0 ${related_pin} VGND 1
c_input_rate s_input s_input_sense 1e-15
v_input_rate s_input_sense 0 0
e_output_copy s_output 0 ${output} VGND 1
c_output_rate s_output s_output_sense 1e-15
v_output_rate s_output_sense 0 0
b_input ${related_pin} VGND i = v(t_ci) * i(v_input_rate) + v(t_cm) * (i(v_input_rate) - i(v_output_rate))
b_output ${output} VGND i = v(t_co) * i(v_output_rate) + v(t_cm) * (i(v_output_rate) - i(v_input_rate)) - v(t_cd) * i(v_input_rate)
* Beyond the tables' range, where table3D holds its edge value with no slope, 1 uS pulls a node back
* so that Newton steps cannot strand it; within the range the guard carries nothing.
b_guard_output ${output} VGND i = 1e-6 * (max(v(${output}) - v(VGND) - 1.2 * v(s_vdd), 0) + min(v(${output}) - v(VGND) + 0.2 * v(s_vdd), 0))
.ends ${name}
