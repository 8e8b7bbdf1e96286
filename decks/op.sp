* wearchar operating-point deck @CELL@
*----------------------------------------------------------------------------
* op.sp : node voltages of one cell over its input and stored states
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
