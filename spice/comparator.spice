* ======================================================================
* comparator.spice  PMOS-input StrongARM latch with SR output
* ======================================================================

.subckt comparator inp inn clk quiet outp outn avdd avss

* ---- Clock inverter ------------------------------------------------
* Logic devices are standard threshold, because lvt PMOS leak about
* 0.5 uA/um at ff_hot. w=4/2 drive the tail and reset gates.
xmckp clkb clk avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmckn clkb clk avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* ---- Tail ----------------------------------------------------------
* 3.5/1 sets the current: 10 ns at ss_cold, 0.6 V, against gm/Id at ff_hot
xmtail tail clkb avdd avdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* ---- Input pair ----------------------------------------------------
* 22.4 um^2 each for 4.2 LSB 3-sigma offset, W/L 46 for gm/Id
* Bodies stay on avdd and l=0.7, so the pair keeps its gain at 0.05 V
* common mode while the integration nodes rise above its gate.
xminp intp inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.7 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xminn intn inn tail avdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.7 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* ---- Cross-coupled latch -------------------------------------------
* PMOS 16 um^2 each, because the pair's gain ahead of the latch falls
* from about 7 at 0.6 V to 4 at 0.02 V common mode, and their mismatch
* would otherwise move the offset by more than 0.5 LSB (3 sigma) over a
* conversion. l=0.5 sets the integration swing.
* NMOS near minimum to keep the latch nodes light
xmlatpp latp latn intn avdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmlatnp latn latp intp avdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmlatpn latp latn avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlatnn latn latp avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Reset ---------------------------------------------------------
* w=1 empties a quiet-mode node within a fast reset half
xmrstip intp clkb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstin intn clkb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrstlp latp clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrstln latn clkb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- Integration load ----------------------------------------------
* fast: 175 fF of MIM, about 240 fF a node with the devices, 156 uV
xcfastp intp avss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xcfastn intn avss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2

* quiet: 206 fF more, 1.8 times the fast node; w=4 switch, 0.1 ns
xmquietp intp quiet quietp avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmquietn intn quiet quietn avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcquietp quietp avss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcquietn quietn avss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- Latch buffers -------------------------------------------------
* small, to keep the latch nodes light
xmbufpp setb latp avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufpn setb latp avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmbufnp rstb latn avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufnn rstb latn avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- SR latch, NAND pair, active-low set and reset -----------------
* w=1 drives a buf_2 input with the decision held through reset
xmsrpa outp setb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrpb outp outn avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrpc outp setb srp avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrpd srp outn avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrna outn rstb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrnb outn outp avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrnc outn rstb srn avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsrnd srn outp avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Wire loads, estimates -----------------------------------------
cwireip intp avss 4f
cwirein intn avss 4f
cwirelp latp avss 2f
cwireln latn avss 2f
cwireop outp avss 3f
cwireon outn avss 3f

.ends comparator
