bottom-plate drivers: array settling and on-resistance
* ======================================================================
* drivers.sp  Bottom-plate driver settling into the array
* ======================================================================

* ---- supplies ---------------------------------------------------------

vavdd avdd_s 0 {vdd}
.include supplies.inc
vhalf half 0 {dvdd/2}

* ---- controls ---------------------------------------------------------

* hold to 20 ns (a bootstrapped sampling switch charges its capacitor),
* track 0.9 V until 100 ns, then b8 falls at 150 ns and b0 at 300 ns
vsmp smp_src 0 pwl(0 0 20n 0 21n {dvdd} 100n {dvdd} 101n 0)
vd8  d8_src  0 pwl(0 0 150n 0 151n {dvdd})
vd0  d0_src  0 pwl(0 0 300n 0 301n {dvdd})
rsmp smp_src smp_a 50
rd8  d8_src  d8_a  50
rd0  d0_src  d0_a  50
xbsmp smp_a 0 0 dvdd dvdd smp sky130_fd_sc_hd__buf_2
xbd8  d8_a  0 0 dvdd dvdd d8  sky130_fd_sc_hd__buf_2
xbd7  0     0 0 dvdd dvdd d7  sky130_fd_sc_hd__buf_2
xbd6  0     0 0 dvdd dvdd d6  sky130_fd_sc_hd__buf_2
xbd5  0     0 0 dvdd dvdd d5  sky130_fd_sc_hd__buf_2
xbd4  0     0 0 dvdd dvdd d4  sky130_fd_sc_hd__buf_2
xbd3  0     0 0 dvdd dvdd d3  sky130_fd_sc_hd__buf_2
xbd2  0     0 0 dvdd dvdd d2  sky130_fd_sc_hd__buf_2
xbd1  0     0 0 dvdd dvdd d1  sky130_fd_sc_hd__buf_2
xbd0  d0_a  0 0 dvdd dvdd d0  sky130_fd_sc_hd__buf_2
xbz   0     0 0 dvdd dvdd dz  sky130_fd_sc_hd__buf_2

* ---- both arrays with their held top plates ---------------------------

* The switching side samples 0.9 V, the idle side 0.3 V. The idle side
* shares VREF and must settle as well.
vin in_src 0 0.9
rin in_src in 1k
xsw in top smp avdd 0 sample_switch
xarr top b8 b7 b6 b5 b4 b3 b2 b1 b0 vref 0 cdac_array
xdrv d8 d7 d6 d5 d4 d3 d2 d1 d0 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref 0 cdac_drivers

vidle idle_src 0 0.3
ridle idle_src idle_in 1k
xswi idle_in idle smp avdd 0 sample_switch
xarri idle c8 c7 c6 c5 c4 c3 c2 c1 c0 vref 0 cdac_array
xdrvi dz dz dz dz dz dz dz dz dz c8 c7 c6 c5 c4 c3 c2 c1 c0 vref 0 cdac_drivers

* ---- on-resistance ----------------------------------------------------

* All inputs high on one bank and low on the other, 10 uA through every
* bit. These banks have a VREF of their own.
vvrefr vrefr_src 0 {vref}
rvrefr vrefr_src vrefr_r 20
lvrefr vrefr_r vrefr 1n
vhigh high 0 {dvdd}
xbh high 0 0 dvdd dvdd dh sky130_fd_sc_hd__buf_2
xbl 0    0 0 dvdd dvdd dl sky130_fd_sc_hd__buf_2
xdrvn dh dh dh dh dh dh dh dh dh n8 n7 n6 n5 n4 n3 n2 n1 n0 vrefr 0 cdac_drivers
xdrvp dl dl dl dl dl dl dl dl dl p8 p7 p6 p5 p4 p3 p2 p1 p0 vrefr 0 cdac_drivers
in8 0 n8 10u
in7 0 n7 10u
in6 0 n6 10u
in5 0 n5 10u
in4 0 n4 10u
in3 0 n3 10u
in2 0 n2 10u
in1 0 n1 10u
in0 0 n0 10u
ip8 p8 0 10u
ip7 p7 0 10u
ip6 p6 0 10u
ip5 p5 0 10u
ip4 p4 0 10u
ip3 p3 0 10u
ip2 p2 0 10u
ip1 p1 0 10u
ip0 p0 0 10u

.control
save v(top) v(idle) v(d8_a) v(d0_a) v(vref) v(vrefr) v(half)
+ v(n8) v(n7) v(n6) v(n5) v(n4) v(n3) v(n2) v(n1) v(n0)
+ v(p8) v(p7) v(p6) v(p5) v(p4) v(p3) v(p2) v(p1) v(p0)
let band = 0.29e-3

* ---- on-resistance ----------------------------------------------------

op
let ron_n_b8 = v(n8) / 10e-6
let ron_p_b8 = (v(vrefr) - v(p8)) / 10e-6
echo "ron_n_b8 = $&ron_n_b8"
echo "ron_p_b8 = $&ron_p_b8"
let ron_n_b7 = v(n7) / 10e-6
let ron_p_b7 = (v(vrefr) - v(p7)) / 10e-6
echo "ron_n_b7 = $&ron_n_b7"
echo "ron_p_b7 = $&ron_p_b7"
let ron_n_b6 = v(n6) / 10e-6
let ron_p_b6 = (v(vrefr) - v(p6)) / 10e-6
echo "ron_n_b6 = $&ron_n_b6"
echo "ron_p_b6 = $&ron_p_b6"
let ron_n_b5 = v(n5) / 10e-6
let ron_p_b5 = (v(vrefr) - v(p5)) / 10e-6
echo "ron_n_b5 = $&ron_n_b5"
echo "ron_p_b5 = $&ron_p_b5"
let ron_n_b4 = v(n4) / 10e-6
let ron_p_b4 = (v(vrefr) - v(p4)) / 10e-6
echo "ron_n_b4 = $&ron_n_b4"
echo "ron_p_b4 = $&ron_p_b4"
let ron_n_b3 = v(n3) / 10e-6
let ron_p_b3 = (v(vrefr) - v(p3)) / 10e-6
echo "ron_n_b3 = $&ron_n_b3"
echo "ron_p_b3 = $&ron_p_b3"
let ron_n_b2 = v(n2) / 10e-6
let ron_p_b2 = (v(vrefr) - v(p2)) / 10e-6
echo "ron_n_b2 = $&ron_n_b2"
echo "ron_p_b2 = $&ron_p_b2"
let ron_n_b1 = v(n1) / 10e-6
let ron_p_b1 = (v(vrefr) - v(p1)) / 10e-6
echo "ron_n_b1 = $&ron_n_b1"
echo "ron_p_b1 = $&ron_p_b1"
let ron_n_b0 = v(n0) / 10e-6
let ron_p_b0 = (v(vrefr) - v(p0)) / 10e-6
echo "ron_n_b0 = $&ron_n_b0"
echo "ron_p_b0 = $&ron_p_b0"

* ---- settling ---------------------------------------------------------

tran 0.02n 450n 0 0.5n

* Settling runs from the logic's edge at the buffer input to the last
* exit of the top plate from a 0.29 mV band around its final value.
meas tran edge8 when v(d8_a)=v(half) rise=1
meas tran edge0 when v(d0_a)=v(half) rise=1
meas tran final8 find v(top) at=295n
meas tran final0 find v(top) at=445n
meas tran idle8 find v(idle) at=295n
let error8 = abs(v(top) - final8)
let error0 = abs(v(top) - final0)
let error_idle = abs(v(idle) - idle8)
meas tran exit8 when error8=band cross=last from=150n to=295n
meas tran exit0 when error0=band cross=last from=300n to=445n
meas tran exit_idle when error_idle=band cross=last from=150n to=295n
let settle8_ns = (exit8 - edge8) * 1e9
let settle0_ns = (exit0 - edge0) * 1e9
let settle_idle_ns = (exit_idle - edge8) * 1e9
let settle_ns = max(max(settle8_ns, settle0_ns), settle_idle_ns)
echo "settle_b8_ns = $&settle8_ns"
echo "settle_b0_ns = $&settle0_ns"
echo "settle_idle_ns = $&settle_idle_ns"
echo "settle_ns = $&settle_ns"
meas tran vref_min min v(vref) from=150n to=200n
let vref_dip_mv = (1.2 - vref_min) * 1e3
echo "vref_dip_mv = $&vref_dip_mv"
.endc

.end
