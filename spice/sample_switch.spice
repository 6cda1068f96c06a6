* ======================================================================
* sample_switch.spice  Top-plate sampling transmission gate
* ======================================================================

.subckt sample_switch in out smp avdd avss

* ---- gate drive -------------------------------------------------------

* Every gate runs from inverters on avdd. gate_p rises one stage after
* smp falls and gate_n falls two stages after, at about the same moment,
* as gate_p carries ten times the load. hold_n and hold_p put the
* wells on their rails once the nfet and the pfet are off.

* pull-down holds gate_p against the plate's charge at track start; the
* 6 um pull-up sets the pfet's closing edge for the injection balance
xgpn  gate_p smp    avss avss  sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
xgpp  gate_p smp    avdd avdd  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
xsmpn smpb   smp    avss avss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xsmpp smpb   smp    avdd avdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
xgnn  gate_n smpb   avss avss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xgnp  gate_n smpb   avdd avdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
* minimum devices against the 8 um gate of xpss, so that the edge of
* gate_n lifts hold_n little past either rail
xhnn  hold_n gate_n avss avss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xhnp  hold_n gate_n avdd avdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xhpn  hold_p gate_p avss avss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xhpp  hold_p gate_p avdd avdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* ---- transmission gate ------------------------------------------------

* The nfet sits in a p-well isolated by deep n-well at avdd. Both wells
* follow the input while tracking, so neither device has body effect.

* one 8 um finger, as the kit's model leaks 4 to 7 times more per um at
* ff and 105 C in fingers under 7 um; 8 um droops 0.16 LSB over 10 us
* at ff_hot
xswn  in     gate_n out  pwell sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
* 330 ohm at its peak at ss_cold, for a spread under 1 ns on 4.06 pF;
* the low-threshold pfet has no model below L = 0.35 um
xswp  out    gate_p in   nwell sky130_fd_pr__pfet_01v8_lvt w=58   l=0.35 ad=9.61   as=9.61   pd=68.61 ps=68.61 nf=7

* ---- input reservoir --------------------------------------------------

* 1 pF holds the input still while the gate closes, so that less of the
* pfet's channel charge is pushed back onto the plate through the closing
* channel. This halves the curvature of the hold step at ss_cold.
xcin  in     avss   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- well switches ----------------------------------------------------

* Ties to the input open with smpb and gate_n, before the wells go to
* their rails.
xninp nwell  smpb   in   nwell sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
xninn nwell  gate_n in   avss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
* long so that it leaks little into the input while tracking; 4 um holds
* the n-well within 20 mV of avdd when the input steps during a hold
xndd  nwell  hold_p avdd avdd  sky130_fd_pr__pfet_01v8     w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58
xpinn pwell  gate_n in   pwell sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpinp pwell  smpb   in   avdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58
* 8 um holds the p-well at avss when the input steps during a hold
xpss  pwell  hold_n avss avss  sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58

* ---- well junctions, estimates ----------------------------------------

* The kit's well diodes stop the sign-off's transients, so fixed
* capacitors stand in for them (benches/well_diodes_transmission_gate.sp).
cnwell nwell  avss   33f
cpwell pwell  avdd   22f

* ---- wire loads, estimates --------------------------------------------

cwire_gate_n gate_n avss 2f
cwire_gate_p gate_p avss 6f
cwire_in     in     avss 8f
cwire_out    out    avss 5f
cwire_nwell  nwell  avss 2f
cwire_pwell  pwell  avss 2f

.ends sample_switch
