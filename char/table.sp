* yaqa char -- NLDM table bench (template; yaqa::char::comb fills in its keys, the words between at-signs).
* @CELL@ at corner @CORNER@ (@MODEL@, @VDD@ V, @TEMP@ C), input @IN@ -> output @OUT@, input slew @SLEW@ ns
* (20-80 %): one rising and one falling input edge shaped like a gate's edge
* (char/wave.sp, stretched to the slew), for each load in turn; the other
* inputs are held where @IN@ steers @OUT@ (from the cell's function). The control
* block (char/table_load.sp, once per load) sets the load and the input
* edges, runs the transient and prints the crossing times, the input charge
* and the output levels as 'RESULT' lines; yaqa::char reads them and derives
* delays, transitions, sense and pin capacitance.
.lib @MOSLIB@ @MODEL@
.include @NETLIST@
.options method=gear reltol=1e-4 minbreak=1e-14
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
VIN in 0 PWL(0 0 1n 0 2n @VDD@)
XDUT @PINS@
@SIDE@
CL out 0 1f
.control
set noaskquit
@LOADS@
quit
.endc
.end
