Analog core: held top plates against input and the b8 step for the model
* ======================================================================
* model_core.sp  Held top plates, their delay and the b8 step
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

* ---- timing -----------------------------------------------------------

* Mid-scale is tracked first, and both b8 steps are taken in its hold.
* Track k then starts at t_level + (k - 1)*t_period, k = 1 .. 23.
.param t_level  = 700n
.param t_period = 440n
.param t_track  = 375n
.param t_edge   = {t_level + t_track + 0.5n}

* ---- inputs -----------------------------------------------------------

* Tracks 1 to 12 hold levels k*dv, k = 0 .. 12 less 6, on the positive
* side and 1.2 V less them on the negative side. Tracks 13 to 23 reach
* levels 1 to 11 at the hold edge on a ramp that starts t_ramp before it,
* rising on the positive side and falling on the negative side, which
* gives the sampling delay of both directions. A ramp to level 0 or 12
* would start outside 0 to 1.2 V. Each level arrives 12 ns before its
* track, once the plates are read.
.param dv         = 0.1
.param ramp_slope = 1e6
.param t_ramp     = 60n
.param ramp_reach = {ramp_slope*t_ramp}

vstairp vinp_a 0 pwl(0 0.6
+ {t_level - 12n}               0.6                        {t_level - 7n}               {0*dv}
+ {t_level + 1*t_period - 12n}  {0*dv}                     {t_level + 1*t_period - 7n}  {1*dv}
+ {t_level + 2*t_period - 12n}  {1*dv}                     {t_level + 2*t_period - 7n}  {2*dv}
+ {t_level + 3*t_period - 12n}  {2*dv}                     {t_level + 3*t_period - 7n}  {3*dv}
+ {t_level + 4*t_period - 12n}  {3*dv}                     {t_level + 4*t_period - 7n}  {4*dv}
+ {t_level + 5*t_period - 12n}  {4*dv}                     {t_level + 5*t_period - 7n}  {5*dv}
+ {t_level + 6*t_period - 12n}  {5*dv}                     {t_level + 6*t_period - 7n}  {7*dv}
+ {t_level + 7*t_period - 12n}  {7*dv}                     {t_level + 7*t_period - 7n}  {8*dv}
+ {t_level + 8*t_period - 12n}  {8*dv}                     {t_level + 8*t_period - 7n}  {9*dv}
+ {t_level + 9*t_period - 12n}  {9*dv}                     {t_level + 9*t_period - 7n}  {10*dv}
+ {t_level + 10*t_period - 12n} {10*dv}                    {t_level + 10*t_period - 7n} {11*dv}
+ {t_level + 11*t_period - 12n} {11*dv}                    {t_level + 11*t_period - 7n} {12*dv}
+ {t_level + 12*t_period - 12n} {12*dv}                    {t_level + 12*t_period - 7n} {1*dv - ramp_reach}
+ {t_level + 13*t_period - 12n} {1*dv - ramp_reach}        {t_level + 13*t_period - 7n} {2*dv - ramp_reach}
+ {t_level + 14*t_period - 12n} {2*dv - ramp_reach}        {t_level + 14*t_period - 7n} {3*dv - ramp_reach}
+ {t_level + 15*t_period - 12n} {3*dv - ramp_reach}        {t_level + 15*t_period - 7n} {4*dv - ramp_reach}
+ {t_level + 16*t_period - 12n} {4*dv - ramp_reach}        {t_level + 16*t_period - 7n} {5*dv - ramp_reach}
+ {t_level + 17*t_period - 12n} {5*dv - ramp_reach}        {t_level + 17*t_period - 7n} {6*dv - ramp_reach}
+ {t_level + 18*t_period - 12n} {6*dv - ramp_reach}        {t_level + 18*t_period - 7n} {7*dv - ramp_reach}
+ {t_level + 19*t_period - 12n} {7*dv - ramp_reach}        {t_level + 19*t_period - 7n} {8*dv - ramp_reach}
+ {t_level + 20*t_period - 12n} {8*dv - ramp_reach}        {t_level + 20*t_period - 7n} {9*dv - ramp_reach}
+ {t_level + 21*t_period - 12n} {9*dv - ramp_reach}        {t_level + 21*t_period - 7n} {10*dv - ramp_reach}
+ {t_level + 22*t_period - 12n} {10*dv - ramp_reach}       {t_level + 22*t_period - 7n} {11*dv - ramp_reach})
vstairn vinn_a 0 pwl(0 0.6
+ {t_level - 12n}               0.6                        {t_level - 7n}               {1.2 - 0*dv}
+ {t_level + 1*t_period - 12n}  {1.2 - 0*dv}               {t_level + 1*t_period - 7n}  {1.2 - 1*dv}
+ {t_level + 2*t_period - 12n}  {1.2 - 1*dv}               {t_level + 2*t_period - 7n}  {1.2 - 2*dv}
+ {t_level + 3*t_period - 12n}  {1.2 - 2*dv}               {t_level + 3*t_period - 7n}  {1.2 - 3*dv}
+ {t_level + 4*t_period - 12n}  {1.2 - 3*dv}               {t_level + 4*t_period - 7n}  {1.2 - 4*dv}
+ {t_level + 5*t_period - 12n}  {1.2 - 4*dv}               {t_level + 5*t_period - 7n}  {1.2 - 5*dv}
+ {t_level + 6*t_period - 12n}  {1.2 - 5*dv}               {t_level + 6*t_period - 7n}  {1.2 - 7*dv}
+ {t_level + 7*t_period - 12n}  {1.2 - 7*dv}               {t_level + 7*t_period - 7n}  {1.2 - 8*dv}
+ {t_level + 8*t_period - 12n}  {1.2 - 8*dv}               {t_level + 8*t_period - 7n}  {1.2 - 9*dv}
+ {t_level + 9*t_period - 12n}  {1.2 - 9*dv}               {t_level + 9*t_period - 7n}  {1.2 - 10*dv}
+ {t_level + 10*t_period - 12n} {1.2 - 10*dv}              {t_level + 10*t_period - 7n} {1.2 - 11*dv}
+ {t_level + 11*t_period - 12n} {1.2 - 11*dv}              {t_level + 11*t_period - 7n} {1.2 - 12*dv}
+ {t_level + 12*t_period - 12n} {1.2 - 12*dv}              {t_level + 12*t_period - 7n} {1.2 - 1*dv + ramp_reach}
+ {t_level + 13*t_period - 12n} {1.2 - 1*dv + ramp_reach}  {t_level + 13*t_period - 7n} {1.2 - 2*dv + ramp_reach}
+ {t_level + 14*t_period - 12n} {1.2 - 2*dv + ramp_reach}  {t_level + 14*t_period - 7n} {1.2 - 3*dv + ramp_reach}
+ {t_level + 15*t_period - 12n} {1.2 - 3*dv + ramp_reach}  {t_level + 15*t_period - 7n} {1.2 - 4*dv + ramp_reach}
+ {t_level + 16*t_period - 12n} {1.2 - 4*dv + ramp_reach}  {t_level + 16*t_period - 7n} {1.2 - 5*dv + ramp_reach}
+ {t_level + 17*t_period - 12n} {1.2 - 5*dv + ramp_reach}  {t_level + 17*t_period - 7n} {1.2 - 6*dv + ramp_reach}
+ {t_level + 18*t_period - 12n} {1.2 - 6*dv + ramp_reach}  {t_level + 18*t_period - 7n} {1.2 - 7*dv + ramp_reach}
+ {t_level + 19*t_period - 12n} {1.2 - 7*dv + ramp_reach}  {t_level + 19*t_period - 7n} {1.2 - 8*dv + ramp_reach}
+ {t_level + 20*t_period - 12n} {1.2 - 8*dv + ramp_reach}  {t_level + 20*t_period - 7n} {1.2 - 9*dv + ramp_reach}
+ {t_level + 21*t_period - 12n} {1.2 - 9*dv + ramp_reach}  {t_level + 21*t_period - 7n} {1.2 - 10*dv + ramp_reach}
+ {t_level + 22*t_period - 12n} {1.2 - 10*dv + ramp_reach} {t_level + 22*t_period - 7n} {1.2 - 11*dv + ramp_reach})

* Each ramp runs on 5 ns past the edge, then waits until the plates
* are read.
vrampp vinp_s vinp_a pulse(0 {ramp_slope*(t_ramp + 5n)}
+                         {t_edge + 12*t_period - t_ramp} {t_ramp + 5n} 5n 47n {t_period} 11)
vrampn vinn_s vinn_a pulse(0 {-ramp_slope*(t_ramp + 5n)}
+                         {t_edge + 12*t_period - t_ramp} {t_ramp + 5n} 5n 47n {t_period} 11)
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* ---- logic drive through kit cells ------------------------------------

* Hold to 20 ns, so that a bootstrap capacitor charges, then mid-scale,
* whose track vsmp0 gives. b8 of each side falls in turn during its hold.
vsmp0 smp_s smp_t pwl(0 0 20n 0 21n {dvdd} 396n {dvdd} 397n 0)
vsmp  smp_t 0     pulse(0 {dvdd} {t_level} 1n 1n {t_track - 1n} {t_period} 23)
vdp8 dp8_s 0 pwl(0 0 460n 0 461n {dvdd} 530n {dvdd} 531n 0)
vdn8 dn8_s 0 pwl(0 0 560n 0 561n {dvdd} 630n {dvdd} 631n 0)
rsmp smp_s smp_b 50
rdp8 dp8_s dp8_b 50
rdn8 dn8_s dn8_b 50
xbsmp smp_b 0 0 dvdd dvdd smp sky130_fd_sc_hd__buf_2
xbdp8 dp8_b 0 0 dvdd dvdd dp8 sky130_fd_sc_hd__buf_2
xbdn8 dn8_b 0 0 dvdd dvdd dn8 sky130_fd_sc_hd__buf_2

* ---- core ---------------------------------------------------------------

* The comparator stays in reset, as it is while the array settles.
xcore vinp vinn smp 0 0
+     dp8 0 0 0 0 0 0 0 0
+     dn8 0 0 0 0 0 0 0 0
+     cmpp cmpn avdd vref 0 bentar_core

.control
save v(xcore.topp) v(xcore.topn)
* A 2 ns cap on the step keeps every held value within 0.03 mV of a
* 0.5 ns cap, in about half the time.
tran 0.1n 10820n 0 2n

* ---- b8 steps ---------------------------------------------------------

meas tran held_p6 find v(xcore.topp) at=450n
meas tran held_n6 find v(xcore.topn) at=450n
meas tran low_p   find v(xcore.topp) at=520n
meas tran low_n   find v(xcore.topn) at=620n
let step_p8 = held_p6 - low_p
let step_n8 = held_n6 - low_n
echo "step_p8 = $&step_p8"
echo "step_n8 = $&step_n8"

* ---- held values, 50 ns after each hold edge --------------------------

let track = 1
while track < 24
  let t_held = 700n + (track - 1) * 440n + 375.5n + 50n
  let k = track
  if track < 7
    let k = track - 1
  end
  if track > 12
    let k = track - 12
  end
  let j = 12 - k
  if track < 13
    meas tran held_p$&k find v(xcore.topp) at=$&t_held
    meas tran held_n$&j find v(xcore.topn) at=$&t_held
  else
    meas tran ramp_p$&k find v(xcore.topp) at=$&t_held
    meas tran ramp_n$&j find v(xcore.topn) at=$&t_held
  end
  let track = track + 1
end

* ---- ramp slopes --------------------------------------------------------

let ramp = @vrampp[pulse]
let ramp_slope_p = (ramp[1] - ramp[0]) / ramp[3]
let ramp = @vrampn[pulse]
let ramp_slope_n = (ramp[1] - ramp[0]) / ramp[3]
print ramp_slope_p
print ramp_slope_n
.endc
.end
