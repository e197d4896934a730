* inv_1 output transition at tt_025C_1v80 and tt_025C_0v30, for the slew scale
.lib ${pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ${pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option ${options}
.temp 25

* Input steps last 0.01 ns / 0.6, the kit's first slew over the 20-80 % share of the ramp.
v_supply_1v80 vpwr_1v80 0 1.8
v_a_1v80 a_1v80 0 pwl(0 0 100p 0 116.6667p 1.8 1.1n 1.8 1.1166667n 0)
x_1v80 a_1v80 0 0 vpwr_1v80 vpwr_1v80 y_1v80 sky130_fd_sc_hd__inv_1
c_y_1v80 y_1v80 0 0.0095206p

* The output at 0.3 V takes hundreds of microseconds to rise, so the input falls at 20 ms.
v_supply_0v30 vpwr_0v30 0 0.3
v_a_0v30 a_0v30 0 pwl(0 0 100p 0 116.6667p 0.3 20m 0.3 20.0000166667m 0)
x_0v30 a_0v30 0 0 vpwr_0v30 vpwr_0v30 y_0v30 sky130_fd_sc_hd__inv_1
c_y_0v30 y_0v30 0 0.0095206p

.control
echo ngbehavior $$ngbehavior

tran 1p 2n
meas tran fall_1v80 trig v(y_1v80) val=1.44 fall=1 targ v(y_1v80) val=0.36 fall=1
meas tran rise_1v80 trig v(y_1v80) val=0.36 rise=1 targ v(y_1v80) val=1.44 rise=1
print fall_1v80 rise_1v80

tran 4u 40m 0 4u
meas tran fall_0v30 trig v(y_0v30) val=0.24 fall=1 targ v(y_0v30) val=0.06 fall=1
meas tran rise_0v30 trig v(y_0v30) val=0.06 rise=1 targ v(y_0v30) val=0.24 rise=1
print fall_0v30 rise_0v30
.endc
.end
