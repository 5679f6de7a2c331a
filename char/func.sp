* yaqa char -- function of the extracted netlist (template; yaqa::char::post
* fills in its keys, the words between at-signs). @CELL@ at corner @CORNER@ (@MODEL@, @VDD@ V, @TEMP@ C):
* the input @IN@ follows the pattern of spec value char.func.pattern, one
* value a period of @PERIOD@ ns, with ramps of @RAMP@ ns; the output @OUT@
* carries @LOAD@ pF. The output is sampled at the times the Verilog test
* bench (char/func_tb.v) samples the model, as 'SAMPLE k volts' lines.
.lib @MOSLIB@ @MODEL@
.include @NETLIST@
.options method=gear reltol=1e-4 minbreak=1e-14
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
VIN in 0 PWL(@PWL@)
XDUT @PINS@
CL out 0 @LOAD@p
.control
set noaskquit
tran @STEP@n @STOP@n
@SAMPLES@
quit
.endc
.end
