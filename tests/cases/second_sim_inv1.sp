* second simulation of sky130_fd_sc_hd__inv_1, fresh, tt, 25 C
* Written by hand, independent of the timing deck template: one input rise
* and one input fall as a straight ramp whose 20-80 % time is 0.1224745 ns,
* 9.5206 fF load, delays from 50 % to 50 %, the input's charge on its rise
* and the supply's charge while the output rises.
.lib "@MODELS@" tt
.include "@NETLIST@"
.param supply = 1.8
.param full = {0.1224745n/0.6}
.temp 25
.option reltol=1e-5
vdd vpwr 0 {supply}
vss vgnd 0 0
vin a 0 pwl(0 0 0.2n 0 {0.2n+full} {supply} 2.2n {supply} {2.2n+full} 0)
x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
c1 y 0 9.5206f
.tran 0.2p 4.5n
.meas tran fall_delay trig v(a) val={supply/2} rise=1 targ v(y) val={supply/2} fall=1
.meas tran rise_delay trig v(a) val={supply/2} fall=1 targ v(y) val={supply/2} rise=1
* charge into the input on its rise, charge from the supply while the output rises
.meas tran input_charge integ i(vin) from=0.2n to=2.2n
.meas tran supply_charge integ i(vdd) from=2.2n to=4.5n
.control
set num_threads = 1
run
quit
.endc
.end
