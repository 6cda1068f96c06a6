Bentar fast-mode conversion of sixteen samples of a coherent sine
* ======================================================================
* sine_shard.sp  One shard of the 128-point transistor sine record
* ======================================================================

.param tclk       = 62.5n
.param mode_level = 0
.param t_release  = {1.6*tclk}
.param t_first    = {3*tclk}
.param tconv      = {16*tclk}

* ----------------------------------------------------------------------
* Sine
* ----------------------------------------------------------------------

* 63 periods in 128 samples at 1 MS/s, -1 dBFS of +-1.2 V. Shard s
* converts samples 16*s to 16*s + 15 of the record in conversions 1 to
* 16, each sampled at its hold edge. Conversion 0 warms up.
.param shard          = 0
.param samples        = 128
.param cycles         = 63
.param shard_samples  = 16
.param sine_hz        = {cycles/(samples*tconv)}
.param amplitude_volt = {0.6*pow(10, -1/20)}
.param vcm            = 0.6
.param t_sample       = {t_first + tconv + 6*tclk}
.param sine_degrees   = {360*(cycles*shard_samples*shard/samples - sine_hz*t_sample)}

vinp vinp_s 0 sin({vcm} {amplitude_volt}  {sine_hz} 0 0 {sine_degrees})
vinn vinn_s 0 sin({vcm} {-amplitude_volt} {sine_hz} 0 0 {sine_degrees})

vavdd avdd_s 0 {vdd}

.include converter.inc

* ----------------------------------------------------------------------
* Run and codes
* ----------------------------------------------------------------------

.save v(code) v(valid)
* The step is capped at 0.5 ns, because without a cap ngspice stops with a
* too-small time step at a logic event a few conversions in.
.tran 0.1n {t_first + 17*tconv + 2*tclk} 0 0.5n

* Codes are read when VALID falls, a clock after DATA was updated.
.meas tran code1  find v(code) when v(valid)={dvdd/2} fall=2
.meas tran code2  find v(code) when v(valid)={dvdd/2} fall=3
.meas tran code3  find v(code) when v(valid)={dvdd/2} fall=4
.meas tran code4  find v(code) when v(valid)={dvdd/2} fall=5
.meas tran code5  find v(code) when v(valid)={dvdd/2} fall=6
.meas tran code6  find v(code) when v(valid)={dvdd/2} fall=7
.meas tran code7  find v(code) when v(valid)={dvdd/2} fall=8
.meas tran code8  find v(code) when v(valid)={dvdd/2} fall=9
.meas tran code9  find v(code) when v(valid)={dvdd/2} fall=10
.meas tran code10 find v(code) when v(valid)={dvdd/2} fall=11
.meas tran code11 find v(code) when v(valid)={dvdd/2} fall=12
.meas tran code12 find v(code) when v(valid)={dvdd/2} fall=13
.meas tran code13 find v(code) when v(valid)={dvdd/2} fall=14
.meas tran code14 find v(code) when v(valid)={dvdd/2} fall=15
.meas tran code15 find v(code) when v(valid)={dvdd/2} fall=16
.meas tran code16 find v(code) when v(valid)={dvdd/2} fall=17
.meas tran shard_index param='shard'

.end
