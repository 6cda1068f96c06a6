Bentar untrimmed offset of one mismatch sample
* ======================================================================
* offset.sp  Offset from codes at 0 and +-0.15 V
* ======================================================================

.param tclk       = 62.5n
.param mode_level = 0
.param t_release  = {1.6*tclk}
.param t_first    = {3*tclk}
.param tconv      = {16*tclk}

* ----------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------

* Conversion 0 takes 0 V, 1 takes +0.15 V and 2 takes -0.15 V. The first
* conversion after reset counts, as the start-up bench holds it equal to
* the later ones.
.param vin1 =  0
.param vin2 =  0.15
.param vin3 = -0.15
.param vcm  =  0.6
.param ta = {t_first + 5n}
.param tb = {t_first + 15n}

vinp vinp_s 0 pwl(
+ 0              {vcm + vin1/2}
+ {ta + 1*tconv} {vcm + vin1/2}  {tb + 1*tconv} {vcm + vin2/2}
+ {ta + 2*tconv} {vcm + vin2/2}  {tb + 2*tconv} {vcm + vin3/2})
vinn vinn_s 0 pwl(
+ 0              {vcm - vin1/2}
+ {ta + 1*tconv} {vcm - vin1/2}  {tb + 1*tconv} {vcm - vin2/2}
+ {ta + 2*tconv} {vcm - vin2/2}  {tb + 2*tconv} {vcm - vin3/2})

vavdd avdd_s 0 {vdd}

.include converter.inc

* ----------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------

.save v(code) v(valid)
* The step is capped at 0.5 ns, because without a cap ngspice stops with a
* too-small time step at a logic event a few conversions in.
.tran 0.1n {t_first + 3*tconv + 2*tclk} 0 0.5n

.meas tran code1 find v(code) when v(valid)={dvdd/2} fall=1
.meas tran code2 find v(code) when v(valid)={dvdd/2} fall=2
.meas tran code3 find v(code) when v(valid)={dvdd/2} fall=3

.meas tran input1 param='vin1'
.meas tran input2 param='vin2'
.meas tran input3 param='vin3'
.meas tran inputs param='3'

.end
