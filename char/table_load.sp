* -- load @LOAD@ pF (index @I@)
alter cl @LOAD@p
alter @vin[pwl] = [ 0 0 @RISE@ @FALL@ ]
tran @STEP@n @STOP@n
meas tran a1 when v(in)=@VTH@ td=@T1@n cross=1
meas tran y1 when v(out)=@VTH@ td=@T1@n cross=1
meas tran l1 when v(out)=@VLO@ td=@T1@n cross=1
meas tran h1 when v(out)=@VHI@ td=@T1@n cross=1
meas tran q1 integ i(vin) from=@Q1START@n to=@Q1END@n
meas tran a2 when v(in)=@VTH@ td=@T3@n cross=1
meas tran y2 when v(out)=@VTH@ td=@T3@n cross=1
meas tran l2 when v(out)=@VLO@ td=@T3@n cross=1
meas tran h2 when v(out)=@VHI@ td=@T3@n cross=1
meas tran q2 integ i(vin) from=@Q2START@n to=@Q2END@n
meas tran e1 integ i(vdd) from=@T1@n to=@T3@n
meas tran e2 integ i(vdd) from=@T3@n to=@TEND@n
meas tran g1 integ i(vss) from=@T1@n to=@T3@n
meas tran g2 integ i(vss) from=@T3@n to=@TEND@n
meas tran v0 find v(out) at=@T1@n
meas tran v1 find v(out) at=@T3@n
meas tran v2 find v(out) at=@TEND@n
let dy1 = y1 - a1
let dl1 = l1 - a1
let dh1 = h1 - a1
let dy2 = y2 - a2
let dl2 = l2 - a2
let dh2 = h2 - a2
echo RESULT @I@ @LOAD@ $&a1 $&dy1 $&dl1 $&dh1 $&q1 $&a2 $&dy2 $&dl2 $&dh2 $&q2 $&v0 $&v1 $&v2 $&e1 $&e2 $&g1 $&g2
destroy all
