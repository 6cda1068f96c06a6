* ======================================================================
* sample_switch.spice  Top-plate sampling transmission gate
* ======================================================================

.subckt sample_switch in out smp avdd avss

* ---- gate drive -------------------------------------------------------

* smp opens the nfet first, smpb the pfet one gate delay later, and smpd
* releases the n-well to avdd only once the pfet is off
xinvn1 smpb smp  avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xinvp1 smpb smp  avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinvn2 smpd smpb avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xinvp2 smpd smpb avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---- transmission gate ------------------------------------------------

* The nfet is a standard-threshold device in a p-well isolated by deep
* n-well at avdd, and the p-well follows the input while tracking. Free of
* body effect, the nfet conducts up to 0.9 V at ss_cold, which halves the
* pfet and its charge injection. Keep its fingers at 7 um or wider, as the
* kit's models leak 20 times more per um at ff_hot below that width.

* 0.12 nA off at ff_hot, for about 0.2 LSB of droop over 5 us on 3.3 pF
xswn in smp  out pwell sky130_fd_pr__nfet_01v8     w=24 l=0.15 ad=4.64 as=4.64 pd=34.32  ps=34.32  nf=3
* 280 ohm peak near 0.9 V at ss_cold, for a spread under 1 ns on 3.3 pF
xswp in smpb out nwell sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=6.96 as=6.96 pd=55.74  ps=55.74  nf=6

* ---- well switches ----------------------------------------------------

* Both wells follow the input over the whole range while tracking, so
* that no well is left floating at a level set by the previous sample.
* In hold the n-well goes to avdd and the p-well to avss.
xninp nwell smpb in    nwell sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xninn nwell smp  in    avss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Own well at avdd. A short or low-threshold device here leaks 0.6 uA at
* ff_hot into the input while tracking.
xndd  nwell smpd avdd  avdd  sky130_fd_pr__pfet_01v8     w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinn pwell smp  in    pwell sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinp pwell smpb in    avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpss  pwell smpb avss  avss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- well junctions, estimates ----------------------------------------

cnwell nwell avss 25f
cpwell pwell avdd 30f

.ends sample_switch
