* inv_1 input charge over the swing at tt_025C_1v80, 0.5 fF load
.lib ${pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ${pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option ${options}
.temp 25

* Each ramp lasts 0.01 ns / 0.6. The input rises at 100 ps and falls at 1.1 ns.
v_supply vpwr 0 1.8
v_a a 0 pwl(0 0 100p 0 116.6667p 1.8 1.1n 1.8 1.1166667n 0)
x_dut a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
c_y y 0 0.0005p

.control
tran 0.1p 2.1n
meas tran charge_rise integ i(v_a) from=0 to=1.1n
meas tran charge_fall integ i(v_a) from=1.1n to=2.1n
print charge_rise charge_fall
.endc
.end
