* wearchar operating-point deck @CELL@
*----------------------------------------------------------------------------
* op.sp : DC node voltages of one cell over its input states
*----------------------------------------------------------------------------
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"

* conditions
@PARAMS@
.temp @TEMP@
.option gmin=1e-15

* supplies
@SUPPLIES@

* inputs, set per state below
@INPUTS@

* device under test
xcell @PORTS@ @CELL@

.control
set num_threads = 1
set noaskquit
@STATES@
quit
.endc
.end
