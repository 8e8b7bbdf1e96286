* second simulation of the internal energy of sky130_fd_sc_hd__inv_1 on an
* output rise, written by hand, independent of the timing deck template.
* The input is a straight ramp whose 20-80 % time is @SLEW@ ns; it rises at
* 0.2 ns and falls at 20 ns, and the output then has 20 ns to settle fully
* into @LOAD@ pF. The internal energy is the supply's charge over that
* window times the supply, less the load's C V^2 (a full swing, settled),
* less the settled state's leakage over 20 ns.
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"
.param supply = 1.8
.param full = {@SLEW@n/0.6}
.temp @TEMP@
.option reltol=1e-5 gmin=1e-15
vdd vpwr 0 {supply}
vss vgnd 0 0
vin a 0 pwl(0 0 0.2n 0 {0.2n+full} {supply} 20n {supply} {20n+full} 0 40n 0)
x1 a vgnd vgnd vpwr vpwr y @SUBCKT@
c1 y 0 @LOAD@p
.control
set num_threads = 1
tran 0.5p 40n
meas tran supply_charge integ i(vdd) from=20n to=40n
meas tran start find v(y) at=20n
meas tran finish find v(y) at=39.999n
meas tran tail find i(vdd) at=39.999n
let energy = -supply_charge*1.8 - @LOAD@e-12*1.8*1.8 - (-tail)*1.8*20e-9
echo "energy=$&energy start=$&start finish=$&finish"
quit
.endc
.end
