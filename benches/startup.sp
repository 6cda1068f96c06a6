Bentar start-up: supplies from 0 V, reset, three conversions
* ======================================================================
* startup.sp  Supply ramp, reset release and three conversions
* ======================================================================

* One supply group ramps first and the other follows 2 us later, each
* over 10 us. dvdd_first = 1 brings DVDD up first, so that the logic
* drives smp into a switch whose supply is still rising.
.param ramp       = 10u
.param lag        = 2u
.param dvdd_first = 1
.param t_dvdd     = {dvdd_first ? 0 : lag}
.param t_analog   = {dvdd_first ? lag : 0}

.param tclk       = 62.5n
.param mode_level = 0
.param t_release  = {201.6*tclk}
.param t_first    = {203*tclk}
.param tconv      = {16*tclk}

.param vin        = 0.2416
.param vcm        = 0.6

.include ../spice/bentar.spice

* ----------------------------------------------------------------------
* Supplies and reference, from 0 V
* ----------------------------------------------------------------------

vavdd  avdd_s 0      pwl(0 0 {t_analog + 1n} 0 {t_analog + ramp} {vdd})
ravdd  avdd_s avdd   1
vdvdd  dvdd_s 0      pwl(0 0 {t_dvdd + 1n} 0 {t_dvdd + ramp} {dvdd})
rdvdd  dvdd_s dvdd   1
vvref  vref_s 0      pwl(0 0 {t_analog + 1n} 0 {t_analog + ramp} {vref})
rvref  vref_s vref_l 20
lvref  vref_l vref   1n

* ----------------------------------------------------------------------
* Converter, input held throughout
* ----------------------------------------------------------------------

* The input's source is powered with AVDD, so the inputs rise with it
* and stay within the rails, as the datasheet requires.
vinp vinp_s 0 pwl(0 0 {t_analog + 1n} 0 {t_analog + ramp} {vcm + vin/2})
vinn vinn_s 0 pwl(0 0 {t_analog + 1n} 0 {t_analog + ramp} {vcm - vin/2})

.include converter_pins.inc

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------

* The bench reads the codes from the rawfile, as ngspice measures nothing
* in a batch run that writes one. The step is capped at 2 ns, because
* with the conversion deck's 0.5 ns the idle ramp alone takes most of
* the run.
.save v(code) v(valid) v(dvdd) v(rst_n) v(vinp_s) v(vinn_s)
.tran 0.1n {t_first + 3*tconv + 2*tclk} 0 2n

.end
