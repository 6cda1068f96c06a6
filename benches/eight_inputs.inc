* ======================================================================
* eight_inputs.inc  The eight test inputs and their codes
* ======================================================================
* The including deck sets t_first (start of conversion 0) and tconv.

* ----------------------------------------------------------------------
* Inputs, differential volts (every bit toggles for gains of 0.85 to 1)
* ----------------------------------------------------------------------

.param vin1 = -0.9775
.param vin2 = -0.8033
.param vin3 = -0.4622
.param vin4 = -0.0202
.param vin5 =  0.2416
.param vin6 =  0.5738
.param vin7 =  0.7379
.param vin8 =  1.0122
.param vcm  =  0.6

* Conversion 0 warms up on the first input. Each new input arrives
* 5 ns into its conversion's track phase, with a 10 ns edge.
.param ta = {t_first + 5n}
.param tb = {t_first + 15n}

vinp vinp_s 0 pwl(
+ 0              {vcm + vin1/2}
+ {ta + 2*tconv} {vcm + vin1/2}  {tb + 2*tconv} {vcm + vin2/2}
+ {ta + 3*tconv} {vcm + vin2/2}  {tb + 3*tconv} {vcm + vin3/2}
+ {ta + 4*tconv} {vcm + vin3/2}  {tb + 4*tconv} {vcm + vin4/2}
+ {ta + 5*tconv} {vcm + vin4/2}  {tb + 5*tconv} {vcm + vin5/2}
+ {ta + 6*tconv} {vcm + vin5/2}  {tb + 6*tconv} {vcm + vin6/2}
+ {ta + 7*tconv} {vcm + vin6/2}  {tb + 7*tconv} {vcm + vin7/2}
+ {ta + 8*tconv} {vcm + vin7/2}  {tb + 8*tconv} {vcm + vin8/2})
vinn vinn_s 0 pwl(
+ 0              {vcm - vin1/2}
+ {ta + 2*tconv} {vcm - vin1/2}  {tb + 2*tconv} {vcm - vin2/2}
+ {ta + 3*tconv} {vcm - vin2/2}  {tb + 3*tconv} {vcm - vin3/2}
+ {ta + 4*tconv} {vcm - vin3/2}  {tb + 4*tconv} {vcm - vin4/2}
+ {ta + 5*tconv} {vcm - vin4/2}  {tb + 5*tconv} {vcm - vin5/2}
+ {ta + 6*tconv} {vcm - vin5/2}  {tb + 6*tconv} {vcm - vin6/2}
+ {ta + 7*tconv} {vcm - vin6/2}  {tb + 7*tconv} {vcm - vin7/2}
+ {ta + 8*tconv} {vcm - vin7/2}  {tb + 8*tconv} {vcm - vin8/2})

* ----------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------

* Codes are read when VALID falls, a clock after DATA was updated.
.meas tran code1 find v(code) when v(valid)={dvdd/2} fall=2
.meas tran code2 find v(code) when v(valid)={dvdd/2} fall=3
.meas tran code3 find v(code) when v(valid)={dvdd/2} fall=4
.meas tran code4 find v(code) when v(valid)={dvdd/2} fall=5
.meas tran code5 find v(code) when v(valid)={dvdd/2} fall=6
.meas tran code6 find v(code) when v(valid)={dvdd/2} fall=7
.meas tran code7 find v(code) when v(valid)={dvdd/2} fall=8
.meas tran code8 find v(code) when v(valid)={dvdd/2} fall=9

.meas tran input1 param='vin1'
.meas tran input2 param='vin2'
.meas tran input3 param='vin3'
.meas tran input4 param='vin4'
.meas tran input5 param='vin5'
.meas tran input6 param='vin6'
.meas tran input7 param='vin7'
.meas tran input8 param='vin8'
