Bentar code shift under AVDD ripple
* ======================================================================
* supply_ripple.sp  Codes with 20 mV, 10 MHz on AVDD
* ======================================================================

.param tclk       = 62.5n
.param mode_level = 0
.param t_release  = {1.6*tclk}
.param t_first    = {3*tclk}
.param tconv      = {16*tclk}

* ----------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------

* Conversions 0 to 5 take the mid-scale input and 6 to 10 the one near
* full scale. Conversions 1 and 6 run without ripple.
.param vin_mid  = 1.2m
.param vin_high = 1.0
.param vcm      = 0.6
.param ta = {t_first + 5n}
.param tb = {t_first + 15n}

vinp vinp_s 0 pwl(
+ 0              {vcm + vin_mid/2}
+ {ta + 6*tconv} {vcm + vin_mid/2}  {tb + 6*tconv} {vcm + vin_high/2})
vinn vinn_s 0 pwl(
+ 0              {vcm - vin_mid/2}
+ {ta + 6*tconv} {vcm - vin_mid/2}  {tb + 6*tconv} {vcm - vin_high/2})

* ----------------------------------------------------------------------
* AVDD with ripple
* ----------------------------------------------------------------------

* The ripple is 10 times the conversion rate, so each conversion sees the
* same phase at its sampling edge unless the bench moves it. The phase
* steps through 0, 45, 90 and 135 degrees against the sampling edge, at
* the start of each conversion's track phase.
.param ripple_peak = 20m
.param ripple_freq = 10meg
.param t_sample0   = {t_first + 6*tclk}
.param tc          = {t_first + 2n}

vripple_on on 0 pwl(
+ 0            0
+ {tc + 2*tconv} 0  {tc + 2*tconv + 1n} 1
+ {tc + 6*tconv} 1  {tc + 6*tconv + 1n} 0
+ {tc + 7*tconv} 0  {tc + 7*tconv + 1n} 1)
* phase in degrees
vripple_phase phase 0 pwl(
+ 0              0
+ {tc + 3*tconv} 0      {tc + 3*tconv + 1n} 45
+ {tc + 4*tconv} 45 {tc + 4*tconv + 1n} 90
+ {tc + 5*tconv} 90 {tc + 5*tconv + 1n} 135
+ {tc + 6*tconv} 135 {tc + 6*tconv + 1n} 0
+ {tc + 8*tconv} 0      {tc + 8*tconv + 1n} 45
+ {tc + 9*tconv} 45 {tc + 9*tconv + 1n} 90
+ {tc + 10*tconv} 90 {tc + 10*tconv + 1n} 135)

bavdd avdd_s 0 v = vdd + ripple_peak*v(on)*sin(2*pi*ripple_freq*(time - t_sample0) + v(phase)*pi/180)

.include converter.inc

* ----------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------

.save v(code) v(valid)
* The step is capped at 0.5 ns, because without a cap ngspice stops with a
* too-small time step at a logic event a few conversions in.
.tran 0.1n {t_first + 11*tconv + 2*tclk} 0 0.5n

.meas tran code_mid     find v(code) when v(valid)={dvdd/2} fall=2
.meas tran ripple1      find v(code) when v(valid)={dvdd/2} fall=3
.meas tran ripple2      find v(code) when v(valid)={dvdd/2} fall=4
.meas tran ripple3      find v(code) when v(valid)={dvdd/2} fall=5
.meas tran ripple4      find v(code) when v(valid)={dvdd/2} fall=6
.meas tran code_high    find v(code) when v(valid)={dvdd/2} fall=7
.meas tran ripple5      find v(code) when v(valid)={dvdd/2} fall=8
.meas tran ripple6      find v(code) when v(valid)={dvdd/2} fall=9
.meas tran ripple7      find v(code) when v(valid)={dvdd/2} fall=10
.meas tran ripple8      find v(code) when v(valid)={dvdd/2} fall=11

.meas tran quiet1 param='code_mid'
.meas tran quiet2 param='code_mid'
.meas tran quiet3 param='code_mid'
.meas tran quiet4 param='code_mid'
.meas tran quiet5 param='code_high'
.meas tran quiet6 param='code_high'
.meas tran quiet7 param='code_high'
.meas tran quiet8 param='code_high'
.meas tran inputs param='8'

.end
