* yaqa char -- probe bench (template; yaqa::char::probe fills in its keys, the words between at-signs).
* @CELL@ at corner @CORNER@ (@MODEL@, @VDD@ V, @TEMP@ C), @NPROBES@ probes: @WHAT@.
* Every input of the cell has its own source; each probe sets every source
* (a level with gate-shaped edges at stated 50 % times, see
* yaqa::char::probe::pwl) and every output load, runs one transient and
* prints its measurements as one 'PROBE tag value ...' line. A measurement
* that finds nothing (a crossing that does not happen) prints its default,
* -1, so that the search that asked for it can judge it.
.lib @MOSLIB@ @MODEL@
.include @NETLIST@
.options method=gear reltol=1e-4 minbreak=1e-14 trtol=@TRTOL@
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
@SOURCES@
XDUT @PINS@
@LOADS@
.control
set noaskquit
@PROBES@
quit
.endc
.end
