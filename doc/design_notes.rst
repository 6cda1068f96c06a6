====================
Bentar design notes
====================

Each note records a design failure met while building the converter, with
its cause and its fix. Figures name the bench and corner that gave them.

1 Converter and logic
=====================

1.1 Logic outputs landed on the wrong nodes
-------------------------------------------

The first co-simulation of the conversion logic raised VALID at time zero and
never opened the sampling switch. d_cosim maps the first node of an
instance's list to the top bit of the Verilog vector, while the wrapper had
put the first signal in bit 0. The wrapper now builds its vectors by
concatenation in the same order as the deck lists the nodes.

1.2 ngspice stopped at a logic event
------------------------------------

With stand-in blocks, the fast-mode conversion deck stopped at 2.25 us with
"timestep too small" on the DVDD source, at a clock edge where the logic
switched several outputs. Gear integration and a larger shunt conductance did
not help. A maximum step of 0.5 ns did. The failing run had taken 68 s to
reach 2.25 us, and with the cap the first 2.4 us took 24 s. Every fast-mode deck now caps its step at
0.5 ns, and the quiet deck at 2 ns.

2 Capacitor array
=================

2.1 A fixed route coupling per bit gave mid-scale DNL
-----------------------------------------------------

The first wire-load estimate gave every bit 0.25 fF of top-to-bottom-plate
coupling for its route crossing under the top-plate trunk, on top of a share
proportional to its units. The budget tool showed that this makes each small
bit about 0.023 LSB heavy, which adds up to -0.16 LSB of systematic DNL at
mid-scale and 0.22 LSB of INL at tt, more than random mismatch at 3 sigma
(0.10 LSB). The 2.2 um unit then missed the 0.5 LSB budget at every corner.
The bottom-plate routes are now planned under a shield, so each bit's
coupling scales with its units and changes only the gain. The drawn array
must keep this, and its extracted bit weights will show whether it does.

2.2 The unit is set by the budget at ff_hot
-------------------------------------------

The first array used a 2.2 um unit, the middle of the range expected before
any block existed. With the real comparator, switch and drivers, the budget
bench gave 0.37 LSB at ff_hot for that unit and found 1.55 um as the smallest
square within 0.5 LSB, once the capacitance that the held switch and the
comparator input add to the top plate (about 230 fF) was counted in C^TS.
That capacitance had been left out of the first version of the budget bench,
which read only the array's own wiring estimate. The array now uses 1.55 um
(4.6 fF at ff_hot, 5.8 fF at tt), and the sampling switch was scaled to 0.6
of its width to keep its time constant and droop on the smaller plate.
With the smaller switch the sweep at ff_hot reaches 0.4994 LSB at 1.50 um,
within 0.001 LSB of the limit, so the unit stays at 1.55 um (0.489 LSB).

3 Comparator
============

3.1 Sizing
----------

The following failures were met while sizing the comparator:

- pfet_01v8_lvt has no model bin below L = 0.35 um, so the first netlist did
  not load. Every low-threshold PMOS now has L of at least 0.35 um.
- Low-threshold PMOS in the clock inverter, buffers and SR latch leaked about
  0.5 uA/um at ff_hot, which nearly doubled the quiet-mode energy. The logic
  PMOS are now standard-threshold, and the latch PMOS length is 0.5 um.
- A 1/2 tail resolved in 24 to 26 ns at ss_cold with 0.6 V common mode. At
  1.62 V the tail has about 0.2 V of headroom and sits in triode. It is now
  3.5/1, which resolves in 10.2 ns there (``comparator``, ss_cold).
- The first noise deck read the first .noise plot for every case, which hid
  the real density at 0.05 V common mode. Each case now destroys the plots
  before its own .noise.

3.2 Offset that moves with common mode
--------------------------------------

The offset of one comparator sample changes between D9 (0.6 V common mode)
and D0 (about 0.05 V). With no redundancy in the array, a change of a few LSB
leaves missing codes near the affected transitions. The bench
``comparator_offset`` finds each sample's offset at 0.6, 0.45, 0.3, 0.15 and
0.05 V and prints the spread. Three attempts were made:

1. Pair at L = 0.35 um, bodies on the tail: the spread reached 13 LSB in some
   samples (the edge of the search window). At 0.05 V the pair leaves
   saturation once the integration nodes rise above its gates, and in triode
   it shorts their difference before the latch takes over.
2. Pair bodies on AVDD and L = 0.7 um, latch PMOS bodies on the tail: the
   tail coupled about 0.2 V onto the latch nodes at turn-on and the spread
   grew again.
3. Latch PMOS bodies back on AVDD, latch PMOS at L = 0.5 um (L = 1 gave the
   same noise with less energy but three times the spread): the spread has a
   mean of 0.28 LSB and a sigma of 0.24 LSB over 30 samples at tt, so mean
   plus 3 sigma is 1.00 LSB.

The row ``comparator_offset_shift`` (0.5 LSB) stays open with 1.00 LSB. The
error budget of the unit has no term for this spread.

4 Sampling switch and drivers
=============================

The following failures were met while sizing the switch:

- With 5 um nfet fingers (nf = 6) the kit's model leaks about 20 times more
  per um at ff_hot than with fingers of 7 um or more, which gave 2.5 LSB of
  quiet-mode droop. The fingers are now 8 um, and the netlist says why.
- The n-well tie to AVDD, as a low-threshold pfet with L = 0.35 um, leaked
  0.6 uA into the input at ff_hot while tracking, a tracking error of
  0.54 LSB. It is now a pfet_01v8 with L = 0.5 um.
- A half-size pfet dummy on the top plate made the held voltage look better
  but did not change the plate's charge, and it added a nonlinear MOS
  capacitance of about 6 % of the array during conversion. It was removed.
- With the nfet body on AVSS a 160 um pfet was needed, and the injection
  error left after a line fit was 1.1 LSB at ss_cold. The nfet now sits in a
  p-well isolated by deep n-well, which follows the input while tracking.
- The n-well below 0.5 V and the p-well above 0.9 V floated while tracking,
  so injection depended on the previous sample by about 1 mV. Both wells now
  have an nfet and a pfet tie to the input.

At ff, 105 C and 1.62 V the pfet's gate is only 0.39 V above its source in
hold, and the quiet-mode droop is 1.53 LSB (``switch`` at ff_hot with vdd at
1.62 V), against 0.25 LSB. A longer pfet (L = 0.5 um) reached 0.44 LSB with
the earlier, larger switch but raised the injection error to 1.2 LSB at
ss_cold, so it was not taken. This crossing is on the list of open items.
