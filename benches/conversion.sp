Bentar fast-mode conversion of eight DC inputs
* ======================================================================
* conversion.sp  Fast-mode conversion of eight inputs, with power
* ======================================================================

.param tclk       = 62.5n
.param mode_level = 0
.param t_release  = {1.6*tclk}
.param t_first    = {3*tclk}
.param tconv      = {16*tclk}

.include eight_inputs.inc

vavdd avdd_s 0 {vdd}

.include converter.inc

* ----------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------

.save v(code) v(valid) i(vavdd) i(vvref)
* The step is capped at 0.5 ns, because without a cap ngspice stops with a
* too-small time step at a logic event a few conversions in.
.tran 0.1n {t_first + 9*tconv + 2*tclk} 0 0.5n

* Power over conversions 1 to 8, AVDD and VREF
.meas tran iavdd avg i(vavdd) from={t_first + tconv} to={t_first + 9*tconv}
.meas tran ivref avg i(vvref) from={t_first + tconv} to={t_first + 9*tconv}
.meas tran power_uw param='-1e6*(iavdd*vdd + ivref*vref)'

.end
