Analog core: sampling gain, pedestal and the b8 step for the model
* ======================================================================
* model_core.sp  Held top plates and the b8 step of the core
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

* ---- inputs -----------------------------------------------------------

* Differential 0 V, then +0.6 V, then -0.6 V at a 0.6 V common mode,
* each changed while the switches hold.
vinp vinp_s 0 pwl(0 0.6 650n 0.6 660n 0.9 1150n 0.9 1160n 0.3)
vinn vinn_s 0 pwl(0 0.6 650n 0.6 660n 0.3 1150n 0.3 1160n 0.9)
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* ---- logic drive through kit cells ------------------------------------

* Hold to 20 ns, so that the bootstrap capacitors charge, then three
* 375 ns track phases, each followed by a hold. b8 of each side falls in
* turn during the first hold.
vsmp smp_s 0 pwl(0 0 20n 0 21n {dvdd} 396n {dvdd} 397n 0
+                700n 0 701n {dvdd} 1076n {dvdd} 1077n 0
+                1200n 0 1201n {dvdd} 1576n {dvdd} 1577n 0)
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
tran 0.1n 1650n 0 0.5n
meas tran held_p_zero  find v(xcore.topp) at=450n
meas tran held_n_zero  find v(xcore.topn) at=450n
meas tran held_p_plus  find v(xcore.topp) at=1150n
meas tran held_n_plus  find v(xcore.topn) at=1150n
meas tran held_p_minus find v(xcore.topp) at=1640n
meas tran held_n_minus find v(xcore.topn) at=1640n
meas tran low_p        find v(xcore.topp) at=520n
meas tran low_n        find v(xcore.topn) at=620n
let step_p8 = held_p_zero - low_p
let step_n8 = held_n_zero - low_n
echo "step_p8 = $&step_p8"
echo "step_n8 = $&step_n8"
.endc
.end
