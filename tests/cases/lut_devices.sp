* The device-table tests' own deck: the check's four flavours, each alone with its gate and drain held
* by sources of its own. A gate or drain follows the shared ramp while its VCVS has gain 1. The tests
* switch the ramp by altering the gains, because ngspice 45 crashes when a PWL vector is altered.
.lib ${models} tt
.option ${options}
.temp 25
v_ramp ramp 0 dc 0 pwl(0 ${low} ${ramp_time} ${high})

v_gate_nfet gate_nfet gate_ramp_nfet dc 0
e_gate_nfet gate_ramp_nfet 0 ramp 0 0
v_drain_nfet drain_nfet drain_ramp_nfet dc 0
e_drain_nfet drain_ramp_nfet 0 ramp 0 0
x_nfet drain_nfet gate_nfet 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u

v_source_pfet source_pfet 0 dc 0.5
v_gate_pfet gate_pfet gate_ramp_pfet dc 0.5
e_gate_pfet gate_ramp_pfet 0 ramp 0 0
v_drain_pfet drain_pfet drain_ramp_pfet dc 0.5
e_drain_pfet drain_ramp_pfet 0 ramp 0 0
x_pfet drain_pfet gate_pfet source_pfet source_pfet sky130_fd_pr__pfet_01v8_hvt w=1000000u l=150000u

v_gate_special gate_special gate_ramp_special dc 0
e_gate_special gate_ramp_special 0 ramp 0 0
v_drain_special drain_special drain_ramp_special dc 0
e_drain_special drain_ramp_special 0 ramp 0 0
x_special drain_special gate_special 0 0 sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u

v_gate_high gate_high gate_ramp_high dc 0
e_gate_high gate_ramp_high 0 ramp 0 0
v_drain_high drain_high drain_ramp_high dc 0
e_drain_high drain_ramp_high 0 ramp 0 0
x_high drain_high gate_high 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000000u l=500000u
.end
