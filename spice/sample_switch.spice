* ======================================================================
* sample_switch.spice  Bootstrapped top-plate sampling switch
* ======================================================================
*
* One standard-threshold nfet samples the input onto the top plate. While
* tracking, a charged capacitor holds its gate one supply above the input,
* and its p-well follows the input, so that its gate-source and body-source
* voltages, and with them its resistance and the channel charge that it
* releases at the hold edge, do not depend on the input. The transmission
* gate of the first cut released a channel charge that changed slope where
* its pfet stopped conducting, which left 0.50 LSB of injection after a line
* fit at ss_cold (design notes, section 4.2).
*
* Phases: smp high tracks, smp low holds. The hold edge runs
* smp -> smpb (gate pulled low) -> smpd -> smpdb (capacitor's bottom plate
* and p-well to avss), so that nothing touches the input or the p-well
* until the switch is off, and the capacitor is never discharged by two
* paths that conduct at once.
*
* The boosted gate g and node y reach vin + 0.9 avdd. In steady state every
* device that touches them has its other terminals near vin or avdd, but
* at 1.98 V its edges put up to 2.6 V across some devices of the bootstrap
* for under 0.5 ns (switch_voltages bench, design notes, section 4.3).
*
* Diffusions: 0.29 um long, every finger's drain and source counted apart;
* area = 0.29 W, perimeter = 2 (W + 0.29) for each diffusion.

.subckt sample_switch in out smp avdd avss

* ---- phase chain on avdd ----------------------------------------------

* drives the pull-down of g (8 um) and the next stage
xinvn1 smpb  smp   avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvp1 smpb  smp   avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Long inverters of about 0.3 ns each, so that x and the p-well move
* only once g has fallen (it falls in about 0.1 ns), and z is joined to x
* only once the pull-down of g is off.
xinvn2 smpd  smpb  avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp2 smpd  smpb  avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn3 smpdb smpd  avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp3 smpdb smpd  avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- sampling device ---------------------------------------------------

* In an isolated p-well that follows the input. One 8 um finger: the
* kit's models leak 20 times more per um at ff_hot in fingers under 7 um,
* and its leakage at 105 C, with the gate at 0 V, sets the droop of a
* quiet-mode hold. About 115 ohm at every corner (switch bench); the
* time constant's limit is 1 ns on 4 pF.
xswn out g in pwell sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- bootstrap capacitor and its charging ------------------------------

* 400 fF against about 35 fF on g and y, so that g rises 0.9 avdd above
* the input; the top plate (c0) is the boosted side, as it has the
* smaller parasitic capacitance
xcb y x sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* Hold: x to avss after g is low, and y to avdd through two pfets, one
* gated by g (off with no gate-source voltage while g = y in tracking) and
* one by smpd (off until g is low and Mx has let go of the input), both in
* y's n-well. 1 um each: 15 fast clock cycles of hold recharge 400 fF many
* times over.
xmc1  x   smpdb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2b nc  smpd  avdd y    sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2a y   g     nc   y    sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- tracking: y onto g, x onto the input ------------------------------

* Ms connects y to g while z is low. 1 um lifts g (45 fF) within 2 ns;
* no wider, as it must lose to the pull-down of g at the hold edge.
xms  g  z  y    y     sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mx puts the input on the capacitor's bottom plate once g is high; in
* the following p-well, so that it conducts over the whole input range.
* Low threshold, so that at the hold edge it lets go of the input after
* the sampling device: what the bootstrap loop does to the input then no
* longer reaches the plate.
xmx  x  g  in   pwell sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* z follows x in tracking through two series nfets, on only while smp
* and smpd are both high, so that this path does not conduct together
* with the pull-down of g at the track edge. 1 um each, to overcome xmz4.
xmz1 z  smp  nz avss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz2 nz smpd x  avss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* At the hold edge z goes first to avdd, which turns Ms off for inputs
* below a threshold, and then onto y as soon as g has fallen a threshold
* below y, which turns Ms off for all inputs; in hold it keeps z at y.
* xmz3 is 0.5 um long, as its leakage at ff_hot reaches the input
* through xmz1, xmz2 and Mx while tracking.
xmz3 z  smp  avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmz4 z  g    y    y   sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- hold: g to avss ----------------------------------------------------

* Two 8 um nfets in series; the upper one, with its gate at avdd, keeps
* the lower one's drain below avdd while g is boosted. They pull g from
* vin + 1.4 V below the input's threshold in about 0.3 ns.
xgo2 g  avdd ng   avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgo1 ng smpb avss avss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- p-well of the sampling device -------------------------------------

* Follows the input while g is high, goes to avss once g is low. The
* pull-down sits in the grounded substrate, so its drain junction to the
* p-well node is reverse biased while the well follows the input. It and
* xmc1 are 0.5 um long: at 0.15 um each leaks some 0.1 uA from the input
* at ff_hot while tracking, 0.15 LSB through the 1 kOhm source.
xpin pwell g     in   pwell sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpss pwell smpdb avss avss  sky130_fd_pr__nfet_01v8 w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- well junctions, from the wells as planned --------------------------

* Fixed capacitors, sized from the kit's parasitic diode models at the
* planned well sizes over the bias range of each junction. The kit library
* that the sign-off loads gives these diodes a series resistance near
* 1e-11 ohm, which stops the switch bench's transient at its first hold
* edge, so the diodes themselves are not called here (signoff/pending,
* switch_well_diodes). The well_diodes bench holds these two values
* against the kit's diodes at every corner (row switch_well_caps).
* p-well of xswn, xmx and xpin, 14 um x 6 um and 40 um around, to its
* deep n-well at avdd (pw2dn): 31 to 38 fF at tt
cpw  pwell avdd 34f
* n-well of xms, xmc2a, xmc2b and xmz4, 6 um x 4 um and 20 um around,
* tied to y, to the substrate (ps2nw): 8.4 to 9.2 fF at tt
cnwy y     avss 9f

.ends sample_switch
