* yaqa char -- the input edge of the table bench (template; yaqa::char::wave
* fills in its keys, the words between at-signs). A chain of @STAGES_N@ kit
* @DRIVER@ cells at corner @CORNER@ (@MODEL@, @VDD@ V, @TEMP@ C), each
* output loaded with @LOAD@ pF, driven by a linear ramp of @RAMP@ ns; the
* edges at node n@NODE@ are written with wrdata. yaqa normalizes them (time
* in units of their 20-80 % time, from their 50 % point) and stretches them
* to each table slew: the characterizer's input is a gate's edge, not a ramp.
.lib @MOSLIB@ @MODEL@
.include @KITNETLIST@
.options method=gear reltol=1e-4 minbreak=1e-14
.temp @TEMP@
VDD vdd 0 @VDD@
VSS vss 0 0
VIN n0 0 PWL(0 0 @T1@n 0 @T2@n @VDD@ @T3@n @VDD@ @T4@n 0)
@STAGES@
.control
set noaskquit
set wr_singlescale
option numdgt=12
tran @STEP@n @STOP@n
wrdata @WAVE@ v(n@NODE@)
echo WAVE-WRITTEN
quit
.endc
.end
