* yaqa char -- leakage bench (template; yaqa::char::comb fills in its keys, the words between at-signs).
* @CELL@ at corner @CORNER@ (@MODEL@, @VDD@ V, @TEMP@ C): a DC operating point
* for each input state; prints the supply current, each input source's
* current and each output's level as 'LEAK' lines.
.lib @MOSLIB@ @MODEL@
.include @NETLIST@
.options reltol=1e-4
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
@SOURCES@
XDUT @PINS@
.control
set noaskquit
@STATES@
quit
.endc
.end
