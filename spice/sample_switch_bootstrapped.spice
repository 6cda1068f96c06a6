* ======================================================================
* sample_switch_bootstrapped.spice  Bootstrapped top-plate sampling switch
* ======================================================================

* Diffusions are 0.29 um long: area 0.29 W, perimeter 2 (W + 0.29).

.subckt sample_switch in out smp avdd avss

* ---- phase chain on avdd ----------------------------------------------

* Each MIM load (29 fF) sets a stage's delay and slows its edges, which
* keeps the next node's overshoot past its rail small at 1.98 V.
xinvn1 smpb  smp   avss avss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xinvp1 smpb  smp   avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xcsb   smpb  avss  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65

xinvn2 smpd  smpb  avss avss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xinvp2 smpd  smpb  avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xcsd   smpd  avss  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65

* kick drives xcz; a strong pull-down holds it at avss while xcz
* couples z's fall into it at the track edge
xinvn3 kick  smpd  avss avss sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58
xinvp3 kick  smpd  avdd avdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xck1   kick  avss  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
xck2   kick  avss  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65

xinvn4 kickb kick  avss avss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xinvp4 kickb kick  avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xckb   kickb avss  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65

xinvn5 pull  kickb avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xinvp5 pull  kickb avdd avdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xcp    pull  avss  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65

* four loads, so that x is let go only once g is up at every corner
xinvn6 pullb pull  avss avss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xinvp6 pullb pull  avdd avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xcpb1  pullb avss  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
xcpb2  pullb avss  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
xcpb3  pullb avss  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
xcpb4  pullb avss  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65

xinvn7 sink  pullb avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xinvp7 sink  pullb avdd avdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xcs1   sink  avss  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65
xcs2   sink  avss  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65

* track is high from smpb's fall to sink's rise, so that it rises early in
* the track edge and falls only once x is held. The series pull-down is
* weak and loaded, which lets x and nwell settle before it reaches avss.
xtrp1  track smpb  avdd   avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xtrp2  track sink  avdd   avdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* xtrn1 sits at the output: smpb falls first at the track edge, and its
* overlap then couples into ntrack, which xtrn1 still holds to track.
xtrn1  track sink  ntrack avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xtrn2  ntrack smpb avss   avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
xctr   track avss  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65

* ---- sampling device ---------------------------------------------------

* One 8 um finger: the kit's models leak 20 times more per um at ff_hot
* in fingers under 7 um, and that leakage sets the quiet-mode droop.
* 102 to 130 ohm over the corners, against a 1 ns limit on 4 pF.
xswn  out   g     in    pwell sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

* ---- bootstrap capacitor -----------------------------------------------

* 400 fF, so that g rises 0.80 avdd to 0.91 avdd above the input
xcb   y     x     sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* x is held by its own load while the kick couples through z into y
xcx   x     avss  sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2

* Wide, as it supplies the charge that g draws from y at the track edge,
* and x's dip below avss then sets the largest device voltage at ff_hot.
* 0.5 um long for its leakage into the input while tracking.
xmc1  x     sink  avss  avss  sky130_fd_pr__nfet_01v8     w=12   l=0.5  ad=3.48  as=3.48  pd=24.58 ps=24.58
* Weak, so that y empties little into avdd before x is low. At ss_cold
* it refills y with a time constant near 100 ns, inside a 625 ns hold.
xmc   y     m     avdd  nwell sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ---- y onto g ----------------------------------------------------------

xms   m     z     y     nwell sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* Gate on x, so that m stays a threshold above x while g falls, and no
* device sees y and g at once. Low threshold for the headroom at ss_cold.
xmcs  g     x     m     nwell sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
* Low threshold: at the hold edge it lets go of the input after xswn.
xmx   x     g     in    pwell sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- n-well of the bootstrap pfets ------------------------------------

* nwell follows y while the capacitor is charged, and avdd while the
* supplies ramp and y is still empty, so that avdd's diffusions in it
* stay reverse biased. Wide, so that nwell keeps up with y while x falls
* at the hold edge.
xnwy  nwell x     y     nwell sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
* Low threshold, as it must conduct from avdd near 0.3 V in the ramp;
* 1 um long for its leakage while tracking a high input. xnwb blocks the
* path while tracking a low input, where y sits below avdd.
xnwa  nwell m     tie   nwell sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xnwb  tie   track avdd  nwell sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
* Carries nwell up with avdd in the ramp's first 0.4 V, where no channel
* conducts yet
xcnw  nwell avdd  sky130_fd_pr__cap_mim_m3_1 w=3.65 l=3.65

* ---- z, the gate of xms ------------------------------------------------

* kick lifts z by about 0.8 avdd at the hold edge, which turns xms off
* before g is pulled down, and lowers it as far at the track edge. A
* larger kick would lift z above y.
xcz   kick  z     sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7
xmz4  z     m     y     nwell sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* xmzc keeps nz below avdd while z is boosted
xmzc  z     avdd  nz    avss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmz1  nz    smpd  nz1   avss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xmz2  nz1   kickb x     avss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- g pull-down -------------------------------------------------------

* Both kick and pull must be high. xgo0 turns off first at the track edge
* and is narrow, with a half-size dummy on kickb, so that it throws
* little charge onto g, which floats until xms is on.
xgo2  g     avdd  ng    avss  sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
xgo0  ng    kick  ng0   avss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xgod  ng    kickb ng    avss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xgo1  ng0   pull  avss  avss  sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58

* ---- p-well of xswn and xmx --------------------------------------------

* Follows x while g is high and falls with pull, before x, so that no
* diffusion in it is forward biased at either edge.
xpin  pwell g     x     pwell sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpss  pwell pull  avss  avss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
* The deep n-well couples pwell up with avdd before pull turns xpss on.
* This load keeps pwell within 0.2 V of avss there at tt.
xcpw  pwell avss  sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* ---- wire-load estimates ----------------------------------------------

cwire_g g     avss 5f
cwire_y y     avss 3f
cwire_x x     avss 3f
cwire_z z     avss 2f

* ---- well junctions -----------------------------------------------------

* Fixed capacitors sized from the kit's diode models, which stop the
* sign-off's transients (signoff/pending, switch_well_diodes). The
* well_diodes bench holds them to the diodes' span (row switch_well_caps).
* p-well of xswn, xmx and xpin, 14 um x 6 um and 40 um around (pw2dn)
cpw    pwell avdd 34f
* n-well of the seven bootstrap pfets, 9 um x 4 um and 26 um around (ps2nw)
cnwell nwell avss 11.7f

.ends sample_switch
