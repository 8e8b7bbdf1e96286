* wearchar timed path @TOP@ @CORNER@
*----------------------------------------------------------------------------
* chain.sp : a cell chain at transistor level, both input edges
*----------------------------------------------------------------------------
.lib "@MODELS@" @PROCESS@
@INCLUDES@
.param vdd = @VDD@
.temp @TEMP@
.option reltol=1e-4

* supplies
@SUPPLIES@

* input: rise at 0.1 ns, fall after the chain has settled
vin @INPUT@ 0 pwl(@EDGES@)

* chain
@INSTANCES@
cload @OUTPUT@ 0 @LOAD@

.tran 0.5p @STOP@
.meas tran delay_rise trig v(@INPUT@) val=@IN_RISE@ rise=1 targ v(@OUTPUT@) val=@OUT_FIRST@ @FIRST@=1
.meas tran delay_fall trig v(@INPUT@) val=@IN_FALL@ fall=1 targ v(@OUTPUT@) val=@OUT_SECOND@ @SECOND@=1

* one solver thread: ngspice otherwise starts two, which thrash when
* several chains share the cores
.control
set num_threads = 1
run
quit
.endc
.end
