* inv_1 with its input and output held, for direct operating points and AC; written for the CSM tests
.lib ${models} tt
${netlist}
.option ${options}
.temp 25
v_vpwr vpwr 0 ${vdd}
v_vgnd vgnd 0 0
v_in in 0 dc ${vin} ac 0
v_out out 0 dc ${vout} ac 0
x_inv in vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__inv_1
.end
