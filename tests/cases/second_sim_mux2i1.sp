* second simulation of sky130_fd_sc_hd__mux2i_1 from S to Y, fresh, tt, 25 C
* Written by hand, independent of the timing deck template. S rises at
* 0.2 ns and falls at 2.2 ns as a straight ramp whose 20-80 % time is
* @SLEW@ ns. Two copies of the cell share that S. The positive copy holds
* A0=1 A1=0, so Y follows S, and the negative copy holds A0=0 A1=1, so Y
* is the inverse of S. Each Y carries @LOAD@ pF. Delays run from 50 % of S
* to 50 % of Y.
.lib "@MODELS@" tt
.include "@NETLIST@"
.param supply = 1.8
.param full = {@SLEW@n/0.6}
.temp 25
.option reltol=1e-5
vdd vpwr 0 {supply}
vss vgnd 0 0
vs s 0 pwl(0 0 0.2n 0 {0.2n+full} {supply} 2.2n {supply} {2.2n+full} 0)
vhigh high 0 {supply}

* positive sense: A0=1 A1=0
xpositive high vgnd s vgnd vgnd vpwr vpwr ypos sky130_fd_sc_hd__mux2i_1
cpositive ypos 0 @LOAD@p

* negative sense: A0=0 A1=1
xnegative vgnd high s vgnd vgnd vpwr vpwr yneg sky130_fd_sc_hd__mux2i_1
cnegative yneg 0 @LOAD@p

.control
set num_threads = 1
tran 0.2p 4.5n
meas tran positive_rise_delay trig v(s) val=0.9 rise=1 targ v(ypos) val=0.9 rise=1
meas tran positive_fall_delay trig v(s) val=0.9 fall=1 targ v(ypos) val=0.9 fall=1
meas tran negative_fall_delay trig v(s) val=0.9 rise=1 targ v(yneg) val=0.9 fall=1
meas tran negative_rise_delay trig v(s) val=0.9 fall=1 targ v(yneg) val=0.9 rise=1
meas tran positive_start find v(ypos) at=0.1n
meas tran negative_start find v(yneg) at=0.1n
echo "positive_rise_delay=$&positive_rise_delay positive_fall_delay=$&positive_fall_delay"
echo "negative_rise_delay=$&negative_rise_delay negative_fall_delay=$&negative_fall_delay"
echo "positive_start=$&positive_start negative_start=$&negative_start"
quit
.endc
.end
