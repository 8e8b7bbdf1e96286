* second simulation of the internal energy of sky130_fd_sc_hd__buf_1
* Written by hand, independent of the timing deck template. The input is a
* straight ramp whose 20-80 % time is @SLEW@ ns; it rises at 0.2 ns and
* falls at 20 ns, so the output rises first and falls second, the reverse
* of the timing deck's order. Each edge has 20 ns to settle fully into
* @LOAD@ pF. The internal energy of an edge is the supply's charge over its
* window times the supply, less the settled state's supply current over
* that window, less on the rise the load's C V over the output's swing.
* Delays run from 50 % of the input to 50 % of the output.
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.param supply = 1.8
.param full = {@SLEW@n/0.6}
.temp @TEMP@
.option reltol=1e-5 gmin=1e-15
vdd vpwr 0 {supply}
vss vgnd 0 0
vin a 0 pwl(0 0 0.2n 0 {0.2n+full} {supply} 20n {supply} {20n+full} 0 40n 0)
x1 a vgnd vgnd vpwr vpwr x @SUBCKT@
c1 x 0 @LOAD@p
.control
set num_threads = 1
tran 0.5p 40n
meas tran rise_delay trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
meas tran fall_delay trig v(a) val=0.9 fall=1 targ v(x) val=0.9 fall=1
meas tran rise_charge integ i(vdd) from=0.2n to=20n
meas tran fall_charge integ i(vdd) from=20n to=40n
meas tran low_start find v(x) at=0.2n
meas tran high_end find v(x) at=19.999n
meas tran low_end find v(x) at=39.999n
meas tran high_tail find i(vdd) at=19.999n
meas tran low_tail find i(vdd) at=39.999n
let rise_energy = -rise_charge*1.8 - @LOAD@e-12*1.8*(high_end - low_start) - (-high_tail)*1.8*19.8e-9
let fall_energy = -fall_charge*1.8 - (-low_tail)*1.8*20e-9
echo "rise_energy=$&rise_energy fall_energy=$&fall_energy rise_delay=$&rise_delay fall_delay=$&fall_delay"
echo "swing=$&low_start,$&high_end,$&low_end"
quit
.endc
.end
