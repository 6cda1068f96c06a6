sampling switch well junctions: the kit's diodes against the switch's fixed capacitors
* ======================================================================
* well_diodes_bootstrapped.sp  Kit well diodes over the switch's bias range
* ======================================================================

* The sampling switch models its two switched well junctions with fixed
* capacitors, because the kit library that the sign-off loads stops every
* transient that contains these diodes (signoff/pending,
* switch_well_diodes). This deck reads the kit's diodes at the planned
* well sizes over the bias range that each junction sees, and counts the
* switch's fixed capacitors that lie outside that range at this corner.
* The bias sources are typed out one by one, as ngspice's AC analysis
* sweeps no DC source.

* p-well of the sampling device to its deep n-well at avdd (pw2dn),
* 14 um x 6 um, 40 um around, at seven reverse biases from avdd - 1.2 V
* (tracking 1.2 V) to avdd (hold)
vpw0 pw0 0 dc {vdd - 1.2 + 1.2 * 0 / 6} ac 1
xdpw0 0 pw0 sky130_fd_pr__model__parasitic__diode_pw2dn area=84 perim=40
vpw1 pw1 0 dc {vdd - 1.2 + 1.2 * 1 / 6} ac 1
xdpw1 0 pw1 sky130_fd_pr__model__parasitic__diode_pw2dn area=84 perim=40
vpw2 pw2 0 dc {vdd - 1.2 + 1.2 * 2 / 6} ac 1
xdpw2 0 pw2 sky130_fd_pr__model__parasitic__diode_pw2dn area=84 perim=40
vpw3 pw3 0 dc {vdd - 1.2 + 1.2 * 3 / 6} ac 1
xdpw3 0 pw3 sky130_fd_pr__model__parasitic__diode_pw2dn area=84 perim=40
vpw4 pw4 0 dc {vdd - 1.2 + 1.2 * 4 / 6} ac 1
xdpw4 0 pw4 sky130_fd_pr__model__parasitic__diode_pw2dn area=84 perim=40
vpw5 pw5 0 dc {vdd - 1.2 + 1.2 * 5 / 6} ac 1
xdpw5 0 pw5 sky130_fd_pr__model__parasitic__diode_pw2dn area=84 perim=40
vpw6 pw6 0 dc {vdd - 1.2 + 1.2 * 6 / 6} ac 1
xdpw6 0 pw6 sky130_fd_pr__model__parasitic__diode_pw2dn area=84 perim=40

* n-well of the bootstrap pfets, which follows the boosted node, to the
* substrate (ps2nw, which the kit library names pd2nw), 9 um x 4 um,
* 26 um around, at seven reverse biases from avdd (hold) to
* 1.2 V + 0.9 avdd (tracking 1.2 V)
vnw0 nw0 0 dc {vdd + (1.2 - 0.1 * vdd) * 0 / 6} ac 1
xdnw0 0 nw0 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=26
vnw1 nw1 0 dc {vdd + (1.2 - 0.1 * vdd) * 1 / 6} ac 1
xdnw1 0 nw1 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=26
vnw2 nw2 0 dc {vdd + (1.2 - 0.1 * vdd) * 2 / 6} ac 1
xdnw2 0 nw2 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=26
vnw3 nw3 0 dc {vdd + (1.2 - 0.1 * vdd) * 3 / 6} ac 1
xdnw3 0 nw3 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=26
vnw4 nw4 0 dc {vdd + (1.2 - 0.1 * vdd) * 4 / 6} ac 1
xdnw4 0 nw4 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=26
vnw5 nw5 0 dc {vdd + (1.2 - 0.1 * vdd) * 5 / 6} ac 1
xdnw5 0 nw5 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=26
vnw6 nw6 0 dc {vdd + (1.2 - 0.1 * vdd) * 6 / 6} ac 1
xdnw6 0 nw6 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=26

* A held switch. The control block reads its fixed capacitors cpw and
* cnwell by device name, and a missing name voids the run.
vavdd avdd 0 {vdd}
xsw 0 0 0 avdd 0 sample_switch

.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let pw_cap = vector(7)
let nw_cap = vector(7)
let pw_cap[0] = abs(imag(i(vpw0))) / w * 1e15
let pw_cap[1] = abs(imag(i(vpw1))) / w * 1e15
let pw_cap[2] = abs(imag(i(vpw2))) / w * 1e15
let pw_cap[3] = abs(imag(i(vpw3))) / w * 1e15
let pw_cap[4] = abs(imag(i(vpw4))) / w * 1e15
let pw_cap[5] = abs(imag(i(vpw5))) / w * 1e15
let pw_cap[6] = abs(imag(i(vpw6))) / w * 1e15
let nw_cap[0] = abs(imag(i(vnw0))) / w * 1e15
let nw_cap[1] = abs(imag(i(vnw1))) / w * 1e15
let nw_cap[2] = abs(imag(i(vnw2))) / w * 1e15
let nw_cap[3] = abs(imag(i(vnw3))) / w * 1e15
let nw_cap[4] = abs(imag(i(vnw4))) / w * 1e15
let nw_cap[5] = abs(imag(i(vnw5))) / w * 1e15
let nw_cap[6] = abs(imag(i(vnw6))) / w * 1e15
let pwell_cap_min_ff = vecmin(pw_cap)
let pwell_cap_max_ff = vecmax(pw_cap)
let nwell_cap_min_ff = vecmin(nw_cap)
let nwell_cap_max_ff = vecmax(nw_cap)
let pw_fixed = @c.xsw.cpw[capacitance] * 1e15
let nw_fixed = @c.xsw.cnwell[capacitance] * 1e15
let well_caps_outside = (pw_fixed lt pwell_cap_min_ff) + (pw_fixed gt pwell_cap_max_ff) + (nw_fixed lt nwell_cap_min_ff) + (nw_fixed gt nwell_cap_max_ff)
echo "pwell_cap_min_ff = $&pwell_cap_min_ff"
echo "pwell_cap_max_ff = $&pwell_cap_max_ff"
echo "nwell_cap_min_ff = $&nwell_cap_min_ff"
echo "nwell_cap_max_ff = $&nwell_cap_max_ff"
echo "pwell_cap_fixed_ff = $&pw_fixed"
echo "nwell_cap_fixed_ff = $&nw_fixed"
echo "well_caps_outside = $&well_caps_outside"
.endc

.end
