Analog core: held top plates of a sine near Nyquist at sixteen phases
* ======================================================================
* held_values.sp  Held top plates of a 492 kHz sine
* ======================================================================

.include ../spice/bentar_core.spice

* ---- supplies ---------------------------------------------------------

vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 1
vvref vref_s 0 {vref}
rvref vref_s vref_l 20
lvref vref_l vref 1n

* ---- sine and hold edges ----------------------------------------------

* 63/128 of 1 MHz at -1 dBFS of +-1.2 V. Edges come every 5/16 of a
* period, so sixteen of them fall on sixteen phases 1/16 apart, the
* first at the rising zero crossing. Each follows a 375 ns track.
.param sine_hz        = {63e6/128}
.param amplitude_volt = {0.6*pow(10, -1/20)}
.param common_volt    = 0.6
.param first_edge     = 395.5n
.param edge_period    = {5/(16*sine_hz)}
.param t_track        = 375n
.param sine_degrees   = {-360*sine_hz*first_edge}

vinp vinp_s 0 sin({common_volt} {amplitude_volt}  {sine_hz} 0 0 {sine_degrees})
vinn vinn_s 0 sin({common_volt} {-amplitude_volt} {sine_hz} 0 0 {sine_degrees})
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* ---- logic drive through kit cells ------------------------------------

* Hold to 20 ns, so that a bootstrap capacitor charges, then sixteen
* tracks. The drivers keep every bottom plate at VREF.
vsmp smp_s 0 pulse(0 {dvdd} {first_edge - t_track - 0.5n} 1n 1n {t_track - 1n} {edge_period} 16)
rsmp smp_s smp_b 50
xbsmp smp_b 0 0 dvdd dvdd smp sky130_fd_sc_hd__buf_2

* ---- core ---------------------------------------------------------------

* The comparator stays in reset, as it is while the array settles.
xcore vinp vinn smp 0 0
+     0 0 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0
+     cmpp cmpn avdd vref 0 bentar_core

.control
save v(xcore.topp) v(xcore.topn)
tran 0.1n 9975n 0 2n

* ---- the run's sine and edges, for the model --------------------------

let sine = @vinp[sin]
let smp_wave = @vsmp[pulse]
let sine_hz = sine[2]
let amplitude_volt = sine[1]
let common_volt = sine[0]
let sine_degrees = sine[5]
let first_edge_s = smp_wave[2] + smp_wave[3] + smp_wave[5] + smp_wave[4] / 2
let edge_period_s = smp_wave[6]
let track_s = smp_wave[5] + (smp_wave[3] + smp_wave[4]) / 2
let edges = smp_wave[7]
print sine_hz
print amplitude_volt
print common_volt
print sine_degrees
print first_edge_s
print edge_period_s
print track_s
print edges

* ---- held values, 50 ns after each hold edge --------------------------

let edge = 0
while edge < edges
  let t_held = first_edge_s + edge * edge_period_s + 50n
  meas tran held_p$&edge find v(xcore.topp) at=$&t_held
  meas tran held_n$&edge find v(xcore.topn) at=$&t_held
  let edge = edge + 1
end
.endc
.end
