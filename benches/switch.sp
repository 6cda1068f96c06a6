sampling switch: on-resistance, tracking, injection, aperture and hold droop
* ======================================================================
* switch.sp  Sampling switch resistance, settling and droop
* ======================================================================

* ---- supplies ---------------------------------------------------------

vavdd avdd_s 0 {vdd}
.include supplies.inc

* The aperture group has supplies of its own, so that its twelve edges
* do not disturb the injection figures.
vavdda avdda_src 0 {vdd}
ravdda avdda_src avdda 1
vdvdda dvdda_src 0 {dvdd}
rdvdda dvdda_src dvdda 1

* ---- sampling clock ---------------------------------------------------

* hold to 20 ns, so that a bootstrapped switch charges its capacitor,
* track to 100 ns, hold, track from 200 ns for 400 ns, hold from 600 ns
vsmp smp_src 0 pwl(0 0 20n 0 21n {dvdd} 100n {dvdd} 101n 0 200n 0 201n {dvdd} 600n {dvdd} 601n 0)
rsmp smp_src smp_a 50
vhalf half 0 {dvdd/2}

* ---- step, injection and droop ----------------------------------------

* 1: 0 V held, steps up to 1.2 V, held, input falls to 0 V
* 2: the mirror image of 1
* 3: 0.6 V throughout
vin1 in1_src 0 pwl(0 0   150n 0   151n 1.2 650n 1.2 651n 0)
vin2 in2_src 0 pwl(0 1.2 150n 1.2 151n 0   650n 0   651n 1.2)
vin3 in3_src 0 0.6
rin1 in1_src in1 1k
rin2 in2_src in2 1k
rin3 in3_src in3 1k
xbuf1 smp_a 0 0 dvdd dvdd smp1 sky130_fd_sc_hd__buf_2
xbuf2 smp_a 0 0 dvdd dvdd smp2 sky130_fd_sc_hd__buf_2
xbuf3 smp_a 0 0 dvdd dvdd smp3 sky130_fd_sc_hd__buf_2
xsw1 in1 top1 smp1 avdd 0 sample_switch
xsw2 in2 top2 smp2 avdd 0 sample_switch
xsw3 in3 top3 smp3 avdd 0 sample_switch
xarr1 top1 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarr2 top2 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarr3 top3 vref vref vref vref vref vref vref vref vref vref 0 cdac_array

* ---- aperture ---------------------------------------------------------

* Each level is sampled twice at the 100 ns hold edge, once flat and once
* on a 1 V/us ramp that crosses the level at the edge. The difference of
* the held values over the slope is the effective sampling delay.
vf1 f1_src 0 0.1
vf2 f2_src 0 0.3
vf3 f3_src 0 0.5
vf4 f4_src 0 0.7
vf5 f5_src 0 0.9
vf6 f6_src 0 1.1
vr1 r1_src 0 pwl(0 0.05 50.5n 0.05 150n 0.1495)
vr2 r2_src 0 pwl(0 0.25 50.5n 0.25 150n 0.3495)
vr3 r3_src 0 pwl(0 0.45 50.5n 0.45 150n 0.5495)
vr4 r4_src 0 pwl(0 0.65 50.5n 0.65 150n 0.7495)
vr5 r5_src 0 pwl(0 0.85 50.5n 0.85 150n 0.9495)
vr6 r6_src 0 pwl(0 1.05 50.5n 1.05 150n 1.1495)
rf1 f1_src f1 1k
rf2 f2_src f2 1k
rf3 f3_src f3 1k
rf4 f4_src f4 1k
rf5 f5_src f5 1k
rf6 f6_src f6 1k
rr1 r1_src r1 1k
rr2 r2_src r2 1k
rr3 r3_src r3 1k
rr4 r4_src r4 1k
rr5 r5_src r5 1k
rr6 r6_src r6 1k
xbf1 smp_a 0 0 dvdda dvdda sf1 sky130_fd_sc_hd__buf_2
xbf2 smp_a 0 0 dvdda dvdda sf2 sky130_fd_sc_hd__buf_2
xbf3 smp_a 0 0 dvdda dvdda sf3 sky130_fd_sc_hd__buf_2
xbf4 smp_a 0 0 dvdda dvdda sf4 sky130_fd_sc_hd__buf_2
xbf5 smp_a 0 0 dvdda dvdda sf5 sky130_fd_sc_hd__buf_2
xbf6 smp_a 0 0 dvdda dvdda sf6 sky130_fd_sc_hd__buf_2
xbr1 smp_a 0 0 dvdda dvdda sr1 sky130_fd_sc_hd__buf_2
xbr2 smp_a 0 0 dvdda dvdda sr2 sky130_fd_sc_hd__buf_2
xbr3 smp_a 0 0 dvdda dvdda sr3 sky130_fd_sc_hd__buf_2
xbr4 smp_a 0 0 dvdda dvdda sr4 sky130_fd_sc_hd__buf_2
xbr5 smp_a 0 0 dvdda dvdda sr5 sky130_fd_sc_hd__buf_2
xbr6 smp_a 0 0 dvdda dvdda sr6 sky130_fd_sc_hd__buf_2
xswf1 f1 tf1 sf1 avdda 0 sample_switch
xswf2 f2 tf2 sf2 avdda 0 sample_switch
xswf3 f3 tf3 sf3 avdda 0 sample_switch
xswf4 f4 tf4 sf4 avdda 0 sample_switch
xswf5 f5 tf5 sf5 avdda 0 sample_switch
xswf6 f6 tf6 sf6 avdda 0 sample_switch
xswr1 r1 tr1 sr1 avdda 0 sample_switch
xswr2 r2 tr2 sr2 avdda 0 sample_switch
xswr3 r3 tr3 sr3 avdda 0 sample_switch
xswr4 r4 tr4 sr4 avdda 0 sample_switch
xswr5 r5 tr5 sr5 avdda 0 sample_switch
xswr6 r6 tr6 sr6 avdda 0 sample_switch
xarf1 tf1 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarf2 tf2 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarf3 tf3 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarf4 tf4 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarf5 tf5 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarf6 tf6 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarr1r tr1 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarr2r tr2 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarr3r tr3 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarr4r tr4 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarr5r tr5 vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xarr6r tr6 vref vref vref vref vref vref vref vref vref vref 0 cdac_array

* ---- on-resistance ----------------------------------------------------

* 5 uA drawn through the tracking switch while its input ramps from 0 V
* at 250 ns to 1.2 V at 550 ns. The plate has no array, so it follows
* the input within picoseconds and the drop is the switch's alone. A
* bootstrap capacitor has charged in the holds before.
xbuf4 smp_a 0 0 dvdd dvdd smp4 sky130_fd_sc_hd__buf_2
vin4 in4_src 0 pwl(0 0 250n 0 550n 1.2)
rin4 in4_src in4 1k
xsw4 in4 top4 smp4 avdd 0 sample_switch
iron top4 0 pwl(0 0 220n 0 230n 5u 560n 5u 570n 0)

* ---- plate capacitance ------------------------------------------------

* One plate as a conversion sees it: the array with its bottom plates at
* VREF, the held switch and one comparator input in reset. A 0.6 V source
* with a 1 V AC part reads its capacitance at the corner under test.
vplate plate_src 0 dc 0.6 ac 1
rplate plate_src plate 1
vplaten platen 0 0.6
xbuf5 0 0 0 dvdd dvdd smp5 sky130_fd_sc_hd__buf_2
xsw5 in5 plate smp5 avdd 0 sample_switch
vin5 in5_src 0 0.6
rin5 in5_src in5 1k
xarr5 plate vref vref vref vref vref vref vref vref vref vref 0 cdac_array
xcmp5 plate platen 0 0 cmpp5 cmpn5 avdd 0 comparator

.control
save v(half) v(smp1) v(in4) v(top4) v(top1) v(top2) v(top3) i(vplate)
+ v(tf1) v(tf2) v(tf3) v(tf4) v(tf5) v(tf6) v(tr1) v(tr2) v(tr3) v(tr4) v(tr5) v(tr6)
let lsb = 2.34375e-3
let slope = 1e6

* ---- plate capacitance ------------------------------------------------

ac lin 1 1meg 1meg
let cplate = abs(imag(i(vplate))) / (2 * pi * 1e6)
let cplate_pf = cplate * 1e12
echo "cplate_pf = $&cplate_pf"

* ---- tracking ---------------------------------------------------------

tran 0.1n 10720n 0 2n

* One side's error is doubled, as the other side errs the opposite way,
* and given in differential LSB.
meas tran t_track when v(smp1)=v(half) rise=1
let t_settled = t_track + 375n
meas tran top1_settled find v(top1) at=$&t_settled
meas tran top2_settled find v(top2) at=$&t_settled
let track_error_lsb = 2 * max(abs(top1_settled - 1.2), abs(top2_settled)) / lsb
echo "track_error_lsb = $&track_error_lsb"

* ---- on-resistance against input --------------------------------------

* at 0, 0.1, ... 1.2 V; the time constant is the switch's resistance
* times the plate capacitance of this corner, without the 1 kOhm source
let ron = vector(13)
let k = 0
while k < 13
  let t_k = 250n + k * 25n
  meas tran in_k find v(in4) at=$&t_k
  meas tran top_k find v(top4) at=$&t_k
  let ron[k] = (in_k - top_k) / 5e-6
  let k = k + 1
end
let tau_max_ns = vecmax(ron) * ac1.cplate_pf * 1e-3
let tau_spread_ns = (vecmax(ron) - vecmin(ron)) * ac1.cplate_pf * 1e-3
let ron_0v0 = ron[0]
let ron_0v3 = ron[3]
let ron_0v6 = ron[6]
let ron_0v9 = ron[9]
let ron_1v2 = ron[12]
echo "tau_max_ns = $&tau_max_ns"
echo "tau_spread_ns = $&tau_spread_ns"
echo "ron_0v0 = $&ron_0v0"
echo "ron_0v3 = $&ron_0v3"
echo "ron_0v6 = $&ron_0v6"
echo "ron_0v9 = $&ron_0v9"
echo "ron_1v2 = $&ron_1v2"

* ---- injection and droop ----------------------------------------------

meas tran top1_held find v(top1) at=640n
meas tran top2_held find v(top2) at=640n
meas tran top3_held find v(top3) at=640n
let inject_0v0_mv = top2_held * 1e3
let inject_0v6_mv = (top3_held - 0.6) * 1e3
let inject_1v2_mv = (top1_held - 1.2) * 1e3
echo "inject_0v0_mv = $&inject_0v0_mv"
echo "inject_0v6_mv = $&inject_0v6_mv"
echo "inject_1v2_mv = $&inject_1v2_mv"

* Droop windows start once the input has moved to the other extreme:
* ten fast-mode decisions at 16 MHz (625 ns), and ten quiet-mode
* decisions at 1 MHz (10 us), the lowest quiet-mode clock that the
* datasheet allows.
meas tran top1_start find v(top1) at=700n
meas tran top2_start find v(top2) at=700n
meas tran top1_fast find v(top1) at=1325n
meas tran top2_fast find v(top2) at=1325n
meas tran top1_quiet find v(top1) at=10700n
meas tran top2_quiet find v(top2) at=10700n
let hold_feedthrough_lsb = 2 * max(abs(top1_start - top1_held), abs(top2_start - top2_held)) / lsb
let droop_fast_lsb = 2 * max(abs(top1_fast - top1_start), abs(top2_fast - top2_start)) / lsb
let droop_quiet_lsb = 2 * max(abs(top1_quiet - top1_start), abs(top2_quiet - top2_start)) / lsb
echo "hold_feedthrough_lsb = $&hold_feedthrough_lsb"
echo "droop_fast_lsb = $&droop_fast_lsb"
echo "droop_quiet_lsb = $&droop_quiet_lsb"

* ---- aperture ---------------------------------------------------------

meas tran flat1 find v(tf1) at=135n
meas tran flat2 find v(tf2) at=135n
meas tran flat3 find v(tf3) at=135n
meas tran flat4 find v(tf4) at=135n
meas tran flat5 find v(tf5) at=135n
meas tran flat6 find v(tf6) at=135n
meas tran ramp1 find v(tr1) at=135n
meas tran ramp2 find v(tr2) at=135n
meas tran ramp3 find v(tr3) at=135n
meas tran ramp4 find v(tr4) at=135n
meas tran ramp5 find v(tr5) at=135n
meas tran ramp6 find v(tr6) at=135n
let delay = vector(6)
let delay[0] = (ramp1 - flat1) / slope
let delay[1] = (ramp2 - flat2) / slope
let delay[2] = (ramp3 - flat3) / slope
let delay[3] = (ramp4 - flat4) / slope
let delay[4] = (ramp5 - flat5) / slope
let delay[5] = (ramp6 - flat6) / slope
let delay_spread_ns = (vecmax(delay) - vecmin(delay)) * 1e9
echo "delay_spread_ns = $&delay_spread_ns"

* Injection seen differentially, the positive side at 0.6 V + x and the
* negative side at 0.6 V - x, less its best line through the origin.
let x = vector(3)
let x[0] = 0.1
let x[1] = 0.3
let x[2] = 0.5
let differential = vector(3)
let differential[0] = (flat4 - 0.7) - (flat3 - 0.5)
let differential[1] = (flat5 - 0.9) - (flat2 - 0.3)
let differential[2] = (flat6 - 1.1) - (flat1 - 0.1)
let gain = mean(x * differential) / mean(x * x)
let inject_inl_lsb = vecmax(abs(differential - gain * x)) / lsb
echo "inject_inl_lsb = $&inject_inl_lsb"
.endc

.end
