* second simulation of the internal energy of sky130_fd_sc_hd__fa_1, A to SUM
* Written by hand, independent of the timing deck template. Four copies of
* the cell share one A, a straight ramp whose 20-80 % time is @SLEW@ ns,
* rising at 0.2 ns and falling at 10 ns. Each copy holds one side state
* (copy BC has B=B and CIN=C), has a supply of its own, and loads SUM with
* @LOAD@ pF and COUT with 0.5 fF.
*
* The energy of a window is the copy's supply charge times the supply,
* less the settled state's supply current from an operating point over
* the window, less C V times the actual swing of each output that rises
* in it. On an A rise SUM rises in copies 00 and 11 and falls in copies 01
* and 10, where COUT rises. On an A fall every edge is reversed.
*
* The supply current decays slowly after an edge. Copy 01 draws about
* 15 nA 2 ns after the A rise and still 2 nA at 10 ns, and its rise
* energy over 10 ns is 0.9 % above that over 1.25 ns. Each window is
* 10 ns, well past the outputs' settling, and the tail counts as part of
* the edge.
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.param supply = 1.8
.param full = {@SLEW@n/0.6}
.param a_level = 0
.temp @TEMP@
.option reltol=1e-5 gmin=1e-15
vss vgnd 0 0
vhigh high 0 {supply}
va a 0 dc {a_level*supply} pwl(0 0 0.2n 0 {0.2n+full} {supply} 10n {supply} {10n+full} 0 20n 0)

* supplies, one per copy
vdd00 rail00 0 {supply}
vdd01 rail01 0 {supply}
vdd10 rail10 0 {supply}
vdd11 rail11 0 {supply}

* copies: pins A B CIN VGND VNB VPB VPWR COUT SUM
x00 a vgnd vgnd vgnd vgnd rail00 rail00 cout00 sum00 @SUBCKT@
x01 a vgnd high vgnd vgnd rail01 rail01 cout01 sum01 @SUBCKT@
x10 a high vgnd vgnd vgnd rail10 rail10 cout10 sum10 @SUBCKT@
x11 a high high vgnd vgnd rail11 rail11 cout11 sum11 @SUBCKT@
csum00  sum00  0 @LOAD@p
csum01  sum01  0 @LOAD@p
csum10  sum10  0 @LOAD@p
csum11  sum11  0 @LOAD@p
ccout00 cout00 0 0.5f
ccout01 cout01 0 0.5f
ccout10 cout10 0 0.5f
ccout11 cout11 0 0.5f

.control
set num_threads = 1
tran 2p 20n

* supply charge and output levels per copy
foreach copy 00 01 10 11
  meas tran rise_charge_$copy integ i(vdd$copy) from=0.2n to=10n
  meas tran fall_charge_$copy integ i(vdd$copy) from=10n to=20n
  meas tran sum_start_$copy find v(sum$copy) at=0.2n
  meas tran sum_high_$copy find v(sum$copy) at=9.999n
  meas tran sum_end_$copy find v(sum$copy) at=19.999n
  meas tran cout_start_$copy find v(cout$copy) at=0.2n
  meas tran cout_high_$copy find v(cout$copy) at=9.999n
  meas tran cout_end_$copy find v(cout$copy) at=19.999n
end

* settled supply current, A high then A low
alterparam a_level = 1
reset
op
foreach copy 00 01 10 11
  let high_leak_$copy = -i(vdd$copy)
end
let high_a = v(a)
alterparam a_level = 0
reset
op
foreach copy 00 01 10 11
  let low_leak_$copy = -i(vdd$copy)
end
let low_a = v(a)

* the measurements live in plot tran1, the operating points in op1 and op2
setplot tran1

* energy of each window, less leakage
foreach copy 00 01 10 11
  let rise_energy_$copy = -rise_charge_$copy*1.8 - op1.high_leak_$copy*1.8*9.8e-9
  let fall_energy_$copy = -fall_charge_$copy*1.8 - op2.low_leak_$copy*1.8*10e-9
end

* less the charge of each output that rises
let rise_energy_00 = rise_energy_00 - @LOAD@e-12*1.8*(sum_high_00 - sum_start_00)
let rise_energy_11 = rise_energy_11 - @LOAD@e-12*1.8*(sum_high_11 - sum_start_11)
let rise_energy_01 = rise_energy_01 - 0.5e-15*1.8*(cout_high_01 - cout_start_01)
let rise_energy_10 = rise_energy_10 - 0.5e-15*1.8*(cout_high_10 - cout_start_10)
let fall_energy_01 = fall_energy_01 - @LOAD@e-12*1.8*(sum_end_01 - sum_high_01)
let fall_energy_10 = fall_energy_10 - @LOAD@e-12*1.8*(sum_end_10 - sum_high_10)

echo "operating points: a=$&op1.high_a,$&op2.low_a"
foreach copy 00 01 10 11
  let shown_rise = rise_energy_$copy
  let shown_fall = fall_energy_$copy
  let sum0 = sum_start_$copy
  let sum1 = sum_high_$copy
  let sum2 = sum_end_$copy
  let cout0 = cout_start_$copy
  let cout1 = cout_high_$copy
  let cout2 = cout_end_$copy
  echo "copy=$copy rise_energy=$&shown_rise fall_energy=$&shown_fall sum=$&sum0,$&sum1,$&sum2 cout=$&cout0,$&cout1,$&cout2"
end
quit
.endc
.end
