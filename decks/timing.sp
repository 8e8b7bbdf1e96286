* wearchar timing deck @CELL@ @CORNER@
*----------------------------------------------------------------------------
* timing.sp : NLDM arcs, fresh and aged variants in one session
*----------------------------------------------------------------------------
.lib "@MODELS@" @PROCESS@
.include "@NETLIST@"

* corner and point parameters
.param vdd      = @VDD@
.param variant  = 0
.param cload    = 1f
.param tedge1   = @TEDGE1@
.param tedge2   = 1
@WAVE_PARAMS@
@LEVEL_PARAMS@
.temp @TEMP@
.option @OPTIONS@

* supplies
@SUPPLIES@

* inputs
@INPUTS@

* device under test
xdut @PORTS@ @CELL@
@LOAD@

.control
set num_threads = 1
set noaskquit
@CONTROL@
quit
.endc
.end
