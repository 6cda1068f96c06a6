* ======================================================================
* cdac_drivers.spice  Bottom-plate inverters supplied from VREF
* ======================================================================

.subckt cdac_drivers d8 d7 d6 d5 d4 d3 d2 d1 d0 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref avss

* Every driver pulls up and down through the same resistance, because
* the comparator's tail edge kicks both top plates and a plate held
* through the weaker side would follow further, so the kick would depend
* on the code. The pfet sees only the 1.2 V of VREF as gate drive, so it
* is a low-threshold device at about nine times the nfet's width. With
* an input at DVDD its gate sits above its source, which holds it off.
* Widths halve with the bit's load until the nfet reaches its 0.5 um
* floor at b5, and b5 to b0 share that size. The b8 pair sets the
* settling, 4.7 ns to 0.25 LSB at ss_cold in the drivers testbench.

* ---- b8, 256 units ----------------------------------------------------

* 190 ohm both ways at tt, into about 1.5 pF of array
xn8 b8 d8 avss avss sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xp8 b8 d8 vref vref sky130_fd_pr__pfet_01v8_lvt w=35  l=0.35 nf=4 ad=5.075 as=7.613 pd=36.16 ps=54.24

* ---- b7, 128 units ----------------------------------------------------

xn7 b7 d7 avss avss sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xp7 b7 d7 vref vref sky130_fd_pr__pfet_01v8_lvt w=17  l=0.35 nf=2 ad=2.465 as=4.93  pd=17.58 ps=35.16

* ---- b6, 64 units -----------------------------------------------------

xn6 b6 d6 avss avss sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xp6 b6 d6 vref vref sky130_fd_pr__pfet_01v8_lvt w=8.2 l=0.35 ad=2.378 as=2.378 pd=16.98 ps=16.98

* ---- b5, 32 units -----------------------------------------------------

xn5 b5 d5 avss avss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xp5 b5 d5 vref vref sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78  ps=7.78

* ---- b4 to b0, 16 units and fewer, at the floor -----------------------

xn4 b4 d4 avss avss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xp4 b4 d4 vref vref sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78  ps=7.78
xn3 b3 d3 avss avss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xp3 b3 d3 vref vref sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78  ps=7.78
xn2 b2 d2 avss avss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xp2 b2 d2 vref vref sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78  ps=7.78
xn1 b1 d1 avss avss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xp1 b1 d1 vref vref sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78  ps=7.78
xn0 b0 d0 avss avss sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xp0 b0 d0 vref vref sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78  ps=7.78

* ---- VREF decoupling --------------------------------------------------

* 1.8 pF MIM, 30 um square, counted in the block's area. It keeps the
* edge currents off the bond wire. Settling is the same without it, as
* 20 ohm already damps the wire against the arrays.
xdec vref avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends cdac_drivers
