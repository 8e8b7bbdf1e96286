* second simulation of sky130_fd_sc_hd__mux2i_1 from S to Y, fresh, tt, 25 C
* Written by hand, independent of the timing deck template. S rises on
* s_up and falls on s_down at 0.2 ns, each a straight ramp whose 20-80 %
* time is @SLEW@ ns, so every edge starts from the DC operating point of
* its input state. Each S drives two copies of the cell. The positive
* copies hold A0=1 A1=0, so Y follows S, and the negative copies hold
* A0=0 A1=1, so Y is the inverse of S. Each Y carries @LOAD@ pF. Delays
* run from 50 % of S to 50 % of Y.
.lib "@MODELS@" tt
.include "@NETLIST@"
.param supply = 1.8
.param full = {@SLEW@n/0.6}
.temp 25
.option reltol=1e-5
vdd vpwr 0 {supply}
vss vgnd 0 0
vup s_up 0 pwl(0 0 0.2n 0 {0.2n+full} {supply})
vdown s_down 0 pwl(0 {supply} 0.2n {supply} {0.2n+full} 0)
vhigh high 0 {supply}

* positive sense: A0=1 A1=0
xpositive_up high vgnd s_up vgnd vgnd vpwr vpwr ypos_up sky130_fd_sc_hd__mux2i_1
cpositive_up ypos_up 0 @LOAD@p
xpositive_down high vgnd s_down vgnd vgnd vpwr vpwr ypos_down sky130_fd_sc_hd__mux2i_1
cpositive_down ypos_down 0 @LOAD@p

* negative sense: A0=0 A1=1
xnegative_up vgnd high s_up vgnd vgnd vpwr vpwr yneg_up sky130_fd_sc_hd__mux2i_1
cnegative_up yneg_up 0 @LOAD@p
xnegative_down vgnd high s_down vgnd vgnd vpwr vpwr yneg_down sky130_fd_sc_hd__mux2i_1
cnegative_down yneg_down 0 @LOAD@p

.control
set num_threads = 1
tran 0.2p 2.5n
meas tran positive_rise_delay trig v(s_up) val=0.9 rise=1 targ v(ypos_up) val=0.9 rise=1
meas tran positive_fall_delay trig v(s_down) val=0.9 fall=1 targ v(ypos_down) val=0.9 fall=1
meas tran negative_fall_delay trig v(s_up) val=0.9 rise=1 targ v(yneg_up) val=0.9 fall=1
meas tran negative_rise_delay trig v(s_down) val=0.9 fall=1 targ v(yneg_down) val=0.9 rise=1
meas tran positive_start find v(ypos_up) at=0.1n
meas tran negative_start find v(yneg_up) at=0.1n
echo "positive_rise_delay=$&positive_rise_delay positive_fall_delay=$&positive_fall_delay"
echo "negative_rise_delay=$&negative_rise_delay negative_fall_delay=$&negative_fall_delay"
echo "positive_start=$&positive_start negative_start=$&negative_start"
quit
.endc
.end
