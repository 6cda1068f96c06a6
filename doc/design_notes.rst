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

2.3 Drawing the array
---------------------

The array was drawn by ``layout/cdac_array.py`` and checked with
``signoff run signoff/cdac_array.toml`` and ``signoff extract``. The budget
needs each bit's top-to-bottom coupling C_k^TB to stay in proportion to its
units, within about 10 aF on a small bit. Per-unit couplings were read from
a Magic extraction with the same commands as the sign-off, in which every
unit had a net of its own. The following drawings missed:

1. A met2 sheet on avss over the whole array, with holes for the vias. C^TS
   was 146.7 fF, and b8 was 85 aF short of its share, because the units at
   the array's edge saw less of the top plate. The bit-weight error was
   0.0137 LSB at tt, but the budget gave 0.517 LSB at ff_hot (coupling error
   0.0186 LSB), and its sweep asked for a 1.65 um unit. The met2 shield now
   covers only the channels, and the top-plate bars at the edge are wider.
2. No met4 bars from the edge units toward the dummies. b8 was 734 aF short.
   The widths of the edge bars (0.50, 0.62 and 0.52 um) were fitted from the
   per-unit coupling map, about 25 aF per um of bar width per unit.
3. Narrow avss strips over the bottom-plate tracks only. C^TS fell to 95 fF,
   but the outer tracks of each channel coupled 12 to 80 aF to the top plate
   through the strip edges and the open gaps between rows, which left b4
   62 aF over its share and b3 34 aF under. Each channel now has an avss
   guard track on both sides of its bit tracks, and the tracks' coupling to
   the top plate reads 0.0 aF.
4. The bus below the array. Fringe from the lowest bars reached the bus
   lines, about 25 aF on b8. An avss met3 plate now covers the bus.
5. No substrate tap. The extraction then held an ``untied_substrate`` node,
   which the budget's netlist reader refuses. One tap on each side of the
   frame ties it to avss.
6. Wide met2. Once the channels reached 3.45 um, their shield strips were
   over 3 um wide and failed the wide-metal spacing rules (m2.3ab in the
   KLayout deck, met2.3a and met2.3b in Magic). The notches round the via
   islands now clear 0.28 um.

The drawn array passes DRC in both decks and LVS, and its extracted C_k^TB
is 388.4 to 388.6 aF a unit on every bit. b8 departs most from its share,
by 11 aF. C^TS is 120.1 fF, counting the 0.39 fF to ``bd``. With the
extracted array on both sides the budget is 0.4846 LSB at ff_hot
(``budget``, ff_hot), so the unit stays at 1.55 um.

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
and D0 (about 0.02 V). With no redundancy in the array, a change of a few LSB
leaves missing codes near the affected transitions. The bench
``comparator_offset`` finds each sample's offset at 0.6, 0.45, 0.3, 0.15 and
0.02 V and prints the spread. Three attempts with the latch PMOS at 4/0.5
missed, with the floor then at 0.05 V:

1. Pair at L = 0.35 um, bodies on the tail: the spread reached 13 LSB in some
   samples (the edge of the search window). At 0.05 V the pair leaves
   saturation once the integration nodes rise above its gates, and in triode
   it shorts their difference before the latch takes over.
2. Pair bodies on AVDD and L = 0.7 um, latch PMOS bodies on the tail: the
   tail coupled about 0.2 V onto the latch nodes at turn-on and the spread
   grew again.
3. Latch PMOS bodies back on AVDD, latch PMOS at L = 0.5 um (L = 1 gave the
   same noise with less energy but three times the spread): the spread had a
   mean of 0.28 LSB and a sigma of 0.24 LSB over 30 samples at tt, so mean
   plus 3 sigma was 1.00 LSB.

The cause is the latch PMOS mismatch. The gain ahead of the latch falls from
about 6.9 at 0.6 V to 4.4 at 0.05 V, so the latch's share of the offset
differs between the two ends. Wider latch PMOS were then tried with the floor
moved down to 0.02 V, each over 30 samples at tt
(``signoff sim signoff/bentar.toml comparator_offset --corner tt --samples 30``):

=============  ===========  =================  ===================  ===========
Latch PMOS     Shift, 3σ    Fast noise ff_hot  Resolution ss_cold   Energy tt
=============  ===========  =================  ===================  ===========
16/0.5         0.564 LSB    not run            not run              not run
24/0.5         0.477 LSB    0.0647 LSB         10.85 ns             2.486 pJ
32/0.5         0.429 LSB    0.0647 LSB         11.17 ns             2.598 pJ
=============  ===========  =================  ===================  ===========

The 16/0.5 device that met the row with the 0.05 V floor misses it at 0.02 V.
Each step of width buys less, because about a quarter of the shift follows
the input pair's own offset. Without mismatch the shift is 0.007 LSB, the
search step. The latch PMOS are now 32/0.5, which leaves 0.07 LSB of margin
for 20 % more energy a decision than the first cut (2.157 pJ). The first
32/0.5 trial had junctions of half their true size, and correcting them moved
the shift from 0.431 to 0.429 LSB.

3.3 Kickback and the drivers
----------------------------

When the comparator's tail turns on, it kicks both top plates, and a bottom
plate held through a weaker device rises further. The first-cut drivers
pulled up through 420 ohm and down through 190 ohm on b8, and 16.6 kohm
against 2.0 kohm on the small bits. Every pfet is now widened until the two
match (191 ohm both ways on b8 at tt, 1.97 and 1.99 kohm on b5 to b0). The
``kickback`` bench loads the comparator with both arrays and their drivers,
half the plates high and half low, and makes ±0.1 LSB decisions at 0.6 V and
0.02 V common mode. The kick measured there is smaller than the first cut's
review had found (a median of 1.17 LSB), and the drivers' change cuts it by
about the same factor:

=========================================  =================  ===========
Array in the kickback deck at tt           First-cut drivers  New drivers
=========================================  =================  ===========
Extracted array                            0.036 LSB          0.011 LSB
First-cut schematic with wire loads        0.126 LSB          0.023 LSB
=========================================  =================  ===========

Neither set of drivers gives a wrong decision in this bench, so the row
``kickback_wrong_decisions`` does not tell the two apart. It is kept as a
guard on the comparator and array together.

4 Sampling switch and drivers
=============================

4.1 The first cut's transmission gate
-------------------------------------

The following failures were met while sizing the first cut's switch, a
transmission gate with wells that followed the input:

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
ss_cold, so it was not taken.

4.2 Injection and the bootstrapped switch
-----------------------------------------

The transmission gate's hold step changed slope where its pfet stopped
conducting (about 0.75 V at ss_cold), so 0.50 LSB of it was left after a line
fit at ss_cold (``switch`` in the first cut's CI run), against 0.25 LSB. No
transmission gate tried met that, quiet-mode droop at ff, 105 C, 1.62 V and
the time-constant spread together, because on-current and leakage scale
together. The second build's switch is one standard nfet whose gate a
charged 400 fF capacitor holds one supply above the input while tracking, in a p-well that
follows the input, so that its gate-source and body-source voltages do not
depend on the input. The following failures were met on the way:

1. The kit's well diodes in the switch. Every transient stopped with
   "Timestep too small" at the first hold edge of a 1.2 V input. Leaving out
   either the p-well or the deep n-well diode cleared it. The kit library
   that the sign-off loads gives these diodes ``rs = 900e-12`` over an area
   given in um2, so a series resistance near 1e-11 ohm. The switch keeps
   fixed capacitors sized from the diodes, the ``well_diodes`` bench holds
   them to the kit diodes' span over their bias range (row
   ``switch_well_caps``, at tt), and the diodes themselves stay on the list
   of open items with a ``tool:`` reason.
2. A DC analysis cannot hold a bootstrapped gate. The switch bench's DC sweep
   gave 48 to 504 ohm, because no hold had charged the capacitor. The bench
   and the budget's resistance deck now hold first and read the resistance
   in a transient.
3. The pfet that joins the capacitor to the gate stayed on at the hold edge,
   so the gate's pull-down emptied the capacitor through it, and the
   capacitor's bottom plate dragged the input 0.4 V down while the sampling
   device was still on. The charging pfet, gated by the gate alone, also
   emptied the capacitor into AVDD as soon as the gate fell. Now a pfet puts
   the first pfet's gate onto the capacitor's top as soon as the gate falls,
   the first pfet is 1 um against an 8 um pull-down, the charging path has a
   second pfet that waits for the delayed phase, and the device that puts
   the input on the bottom plate has a low threshold, so it lets go of the
   input after the sampling device.
4. Minimum inverters in the phase chain moved the bottom plate and the
   p-well 50 ps after the gate's pull-down started, while the gate took
   100 ps to fall. The two later inverters are now 1 um long, about 0.3 ns
   each.
5. Leakage into the input while tracking at ff_hot: the 0.15 um pull-downs
   of the bottom plate and the p-well and the pull-up of the first pfet's
   gate gave 0.135 LSB of tracking error through the 1 kOhm source. They are
   now 0.5 um long (0.026 LSB).
6. A 16 um sampling device (two 8 um fingers) drooped 0.27 LSB over a 10 us
   quiet-mode hold at ff_hot. One 8 um finger droops 0.17 LSB, at 110 to
   130 ohm.

The switch bench with the final switch, the extracted array and one
comparator input on the plate (``switch`` in the CI run at commit 297913a):

==========================  ==========  ==========  ==========  =========
Figure                      tt          ss_cold     ff_hot      Limit
==========================  ==========  ==========  ==========  =========
Plate capacitance           3.32 pF     4.04 pF     2.70 pF
Resistance, 0 to 1.2 V      108-111 Ω   108-113 Ω   123-129 Ω
Time-constant spread        0.012 ns    0.021 ns    0.016 ns    1 ns
Injection after line fit    0.0091 LSB  0.0042 LSB  0.0016 LSB  0.25 LSB
Droop, fast (625 ns)        0.0001 LSB  0.0000 LSB  0.010 LSB   0.25 LSB
Droop, quiet (10 us)        0.0034 LSB  0.0026 LSB  0.166 LSB   0.25 LSB
Tracking error              0.0017 LSB  0.0017 LSB  0.026 LSB
Sampling delay spread       0.014 ns    0.017 ns    0.0096 ns
==========================  ==========  ==========  ==========  =========

The voltages across the bootstrap's devices were read from a deck of the
switch alone on 3 pF, with the kit's tt models at 1.98 V and 27 C, inputs
stepping between 0 and 1.2 V, and every edge after the first 150 ns. The
boosted nodes stay within the supply of their neighbours in steady state,
but the track edge that follows a hold of 1.2 V with 0 V at the input puts
up to 2.39 V from z to smp (gate of xmz3), 2.36 V from nc to smpd (gate of
xmc2b) and 2.11 V from g to z, and the hold edge of a 1.2 V input 2.15 V
from g to y, each for 0.05 to 0.5 ns. At the track edge the plate's charge
lifts the input node, the capacitor's plates follow it, and the long
inverter's output smpd undershoots to -0.39 V. Weaker xmz4 (0.42/0.5) and
shorter long inverters (L = 0.5 um) were tried in the same deck and moved
the worst pair between 2.22 and 2.47 V. This is above the 1.98 V of the
supply range, and section 4.3 gives the bench that now reads it at every
corner and the attempts to mend it.

The quiet-mode droop grows with the hold, 0.084 LSB over 5 us and 0.33 LSB
over 20 us at ff_hot (single runs of the same bench with other windows,
``signoff sim signoff/bentar.toml switch --corner ff_hot``), so the datasheet
allows the quiet-mode clock down to 1 MHz, and ``switch_droop_quiet`` holds
for ten decisions at that clock (10 us). The time constant is now the
switch's resistance times the plate capacitance that the bench measures at
the corner, not a fixed 3.3 pF.

4.3 Voltages across the switch's devices
----------------------------------------

The ``switch_voltages`` bench drives three switches on the extracted array
(a 1.2 V hold followed by 0 V tracking, its mirror image, and 0.6 V
throughout) and prints the largest voltage across two terminals of any of
their transistors after the first hold (row ``switch_device_voltage``, at
most 1.98 V, the top of the supply range). With the switch as committed it
reads 2.62 V at ff_hot, 2.33 V at tt and 2.13 V at ss_cold (CI run at commit
a97c1da), and 2.56 V at tt with a 1.98 V supply (a single run,
``signoff sim signoff/bentar.toml switch_voltages --corner tt --at
vdd=1.98``). The worst pair is the gate of xmz2 to x at the hold edge of a
0 V input.

The causes found are these. The long inverters of the phase chain draw or
dump their channel charge through their outputs, so smpd swings from
-0.39 V to 2.3 V. At the track edge x is let go before g is up, and Ms then
takes charge from y, so x falls to -0.45 V. At the hold edge of a low input
g falls before z is up, so y empties through Ms and x dips to -0.3 V. Nodes
held at a rail also overshoot it by 0.05 to 0.1 V when a neighbour
switches (the kit buffer's own smp reaches 2.01 V), so no margin is left at
1.98 V with this structure.

The attempts, each read with the same deck at tt and 1.98 V, were:

1. Weaker xmz4 (0.42/0.5): 2.22 to 2.47 V over the pairs read then.
2. Long inverters at L = 0.5 um: within the same span.
3. Long devices of the phase chain moved to the rail side of minimum
   switching devices: 2.30 V, and x still went below avss.
4. The long devices as cascodes on the output side: 2.28 V, as the long
   device's channel still forms from the output.
5. xmc1 at 2 um and 4 um, with the delays retuned: 2.29 V, with x at the
   track edge at -0.06 V in place of -0.28 V.
6. xmz1 and xmz2 swapped, so that the device gated by smp sits on x, with
   a 0.42/0.5 pull-down that holds their middle node at avss in hold:
   2.14 V at tt, 1.89 V at ss_cold and 2.16 V at ff_hot.
7. Attempt 6 with a minimum xinvn1, 17 fF of MOS capacitance on smpd and
   xmz3 at 2/0.15: 2.08 V at tt and at ff_hot, 1.91 V at ss_cold. The four
   switch rows held, but the boost fell from 1.67 V to 1.45 V, the
   resistance rose to 132 to 145 ohm and the tracking error at ff_hot rose
   from 0.026 LSB to 0.259 LSB, about 0.17 LSB of it from the short xmz3.
8. Attempt 7 with xmz3 at 2/0.5: 2.15 V at tt, with 0.093 LSB of tracking
   error at ff_hot.

None met the limit, and the best (attempt 7) costs tenfold tracking error at
ff_hot, so that switch was kept. Section 4.4 gives the redrawn switch that
followed.
Meeting it needs a change of structure, such as holding the rail-side
nodes below the rail or cancelling the channel charge of xgo1, which was not
built.

4.4 The bootstrapped switch redrawn
-----------------------------------

The second build's switch was redrawn to three rules: delay from
capacitance on minimum inverters,
the bottom plate released only once the gate is up, and the gate's
pull-down started only once the pfet that joins the capacitor to the gate
is off. The phase chain is now seven minimum-length inverters (smpb, smpd,
kick, kickb, pull, pullb, sink) whose delays come from 29 fF MIM loads. A
46 fF MIM from kick lifts z by about 0.8 avdd at the hold edge, which turns
xms off before the pull-down of g, a stack that needs kick and pull both
high, starts. A low-threshold cascode xmcs, gated by x, sits between xms
and g, so that no device sees y and g at once, and x is released by sink
only after g is up. The attempts on ``switch_device_voltage`` were read with
``switch_voltages`` on copies of the netlist (``signoff sim CONFIG
switch_voltages -D switch=FILE``), tt and ff_hot:

1. The review's trial (minimum inverters, four 29 fF loads, xmz1 and xmz2
   swapped, a 0.42/0.5 pull-down on nz): 2.383 V at ff_hot and 2.244 V at
   tt (xmz1, smp to x), against the 2.23 V that the review read, with loads
   placed differently.
2. The kick capacitor, the xmcs cascode, later phases, the p-well tied to x:
   2.189 V at ff_hot, 1.974 V at tt. x fell to -0.2 V at the track edge.
3. A stronger xmc1, a larger kick and a separate p-well again: 2.166 to
   2.248 V at ff_hot. The charging pfet was gated by x, which dipped below
   ground.
4. One charging pfet gated by m, the p-well pulled down on pull: 2.037 V at
   ff_hot, 1.869 V at tt, with every switch row met.
5. Load and drive tuning against Miller bumps and the dip of x: 2.018 to
   2.037 V at ff_hot, 1.84 to 1.93 V at ss_cold.
6. A 57 fF load on x: 2.0153 V at ff_hot, 1.840 V at tt, 1.849 V at ss_cold.
7. With the start-up changes below, xmc1 at 12 um: 2.0053 V at ff_hot,
   1.840 V at tt, 1.825 V at ss_cold (adopted).

A kit poly resistor of about 10 kOhm in series with smp inside the switch,
with and without 29 fF after it, read 2.0052 and 2.0053 V at ff_hot and was
not kept. The floor at ff_hot is the supply itself. The kit buffer
(sky130_fd_sc_hd__buf_2) overshoots its own rail on its edges, 1.999 V into
15 fF alone and 2.005 V into the switch, and every inverter's output is
bumped a few mV past its rail when its input switches. Once smp is filtered,
the worst reading is kickb and sink at up to 1.985 V and x dipping 29 mV
below ground at the track edge, as xms turns on and g draws charge from y.
The row reads 1.840 V at tt and 1.825 V at ss_cold, and stays unmet and
listed at ff_hot with its best figure.

The ``startup`` bench read 0.60 V of forward bias on this switch, xmc's
source at avdd against its n-well on y, which lags avdd during the ramp
because the well can only be refilled through a pfet channel once avdd
passes its threshold. The attempts, each with the bench at tt
(``signoff sim CONFIG startup --corner tt -D switch=FILE``):

1. A charging pfet of low threshold, or a stronger one: 0.59 to 0.67 V, with
   more tracking error.
2. The bootstrap pfets in a well of their own, tied to avdd by a low-threshold
   2/0.35 pfet gated by y and to y by one gated by x: 0.4555 V, because the
   deep n-well lifted the p-well 0.46 V above x before xpss turned on.
3. As 2, with a 4.7 um MIM on the p-well: 0.2314 V, but the x-gated tie
   dragged the well down to the lagging y at ss_cold (0.326 V in a deck of
   the switch alone).
4. The avdd tie gated by m: 0.2351 V, with 0.375 LSB of tracking error at
   ff_hot, as the tie conducted while tracking a 0 V input, where y sits
   0.26 V below avdd. A 0.42/1 tie gave 0.2498 V and 0.12 LSB.
5. A cross-coupled tie to y gated by avdd, with a 29 fF MIM from the well to
   avdd: 0.1808 V, but 2.23 to 2.33 V across xmcs (gate to bulk) as the well
   stayed above y while x fell at the hold edge.
6. A stacked tie gated by a new phase, track, which is high from the fall
   of smpb to the rise of sink: 0.2418 V, and 2.0171 V at ff_hot.
7. As 6, with a 1/1 tie, the 29 fF MIM and xmc1 at 12 um: 0.1725 V at tt, the
   worst junction then being xmx's drain (x) to the p-well (adopted).

In the AVDD-first order (``--at dvdd_first=0``) the adopted switch reads
0.4954 V at tt (0.7498 V before these changes), because with DVDD still low
smp floats at 0.1 to 0.4 V, track stays high, and the tie to avdd is blocked
until smp falls. That order runs outside CI and is listed.

4.5 The transmission gate as the product's switch
--------------------------------------------------

The transmission gate is the sampling switch of ``signoff/bentar.toml`` again,
and the bootstrapped switch is the second build (``signoff/bentar_bootstrapped.toml``).
The first cut's gate, run on today's benches with the extracted array, read
1.07 ns of time-constant spread at ss_cold (4.06 pF plate), 0.51 LSB of
injection after a line fit at ss_cold and 0.22 LSB at ff_hot, 0.41 LSB of
quiet-mode droop at ff_hot and 2.05 V across its devices at ff_hot.

The gate was redrawn with local gate drivers on AVDD, one 8 um nfet finger
and a 58/0.35 um low-threshold pfet in seven fingers. The nfet's 24 um had
set the droop (about 120 pA at ff_hot), and one finger leaks about 45 pA,
so the quiet-mode droop fell to 0.154 LSB at ff_hot without an attempt of
its own. The pfet then carries the middle of the range at ss_cold, which
holds the spread to 0.964 ns there.

The injection row was then attempted three times, each with the switch
bench at the three corners (``signoff sim signoff/bentar.toml switch
--corner C -D switch=FILE``). The time-constant spread read 0.963 ns at
ss_cold and the quiet droop 0.154 to 0.157 LSB at ff_hot in every attempt.

===========================================================  =========  =========  =========
Attempt, injection after a line fit                          ss_cold    tt         ff_hot
===========================================================  =========  =========  =========
1. Local drivers, 8 um nfet, 58 um pfet, nfet opens first    0.663 LSB  0.036 LSB  0.423 LSB
2. As 1, with a 1 pF MIM on the input                        0.296 LSB  0.218 LSB  0.365 LSB
3. As 2, both gates closing together (adopted)               0.283 LSB  0.222 LSB  0.326 LSB
3b. As 2, pfet opening first                                 0.211 LSB  0.350 LSB  0.512 LSB
===========================================================  =========  =========  =========

The cause is the pfet's channel charge. The pfet must be 58 um wide for the
spread at ss_cold, and where it conducts alone its charge lands on the plate,
so the hold step bends at its threshold, about 0.75 V at ss_cold (right of
the 0.6 V common mode) and about 0.3 V at ff_hot (left of it). The nfet
cannot balance it, because leakage holds it to 8 um, about a fifteenth of the
pfet's charge. The charge cannot return to the input either, as the input
sits behind 1 kOhm with some 5 pF, far slower than a gate edge. The 1 pF
capacitor on the input keeps the input node from bouncing while the gate
closes, which halves the bend at ss_cold. Gate timing only moves the error
between ss_cold and ff_hot, and about 70 variants of timing and input
capacitance, screened on decks with fixed plate capacitors, found none below
about 0.28 LSB at both corners at once. Attempt 3b meets the row at
ss_cold, but its 0.51 LSB at ff_hot equals the first cut's figure at ss_cold,
which gave 56.8 dB SNDR on transistors, so attempt 3 was adopted. A
half-size dummy was not tried, because it changes the held voltage that the
bench reads but not the plate's charge at the end of a conversion, when the
plate sits near 0.02 V and the dummy is off. The row stays unmet and listed.

The voltage across the gate's devices was attempted three times at ff_hot
(``switch_voltages``):

1. Local inverters with small phase inverters: 2.091 V. hold_n, a small
   inverter on a small load, was kicked past the rail by the edge of gate_n.
2. A stronger gate_p driver (8/12 um), 4 um well ties and 2/4 um phase
   inverters: 2.048 V. The 12 um pull-up raised the injection at ff_hot to
   about 0.41 LSB, and with a 6 um pull-up it read 2.050 V.
3. A minimum hold_n inverter loaded by the 8 um p-well tie: 2.039 V
   (adopted).

The gates gate_p and gate_n still pass their rails by 50 to 60 mV at the
track edge (Miller kick and coupling to the pfet's channel and well),
hold_p by about 57 mV and smpb by about 30 mV. The floor is set outside the
switch: the kit buffer's own smp reaches 1.997 to 1.998 V and -6 mV at
ff_hot, and it drives the gates of the first inverters. With the limit
equal to the top of the supply range, no switch with an inverter on smp
meets the row at ff_hot. It reads 1.872 V at tt and 1.720 V at ss_cold, and
stays unmet and listed.

5 Crossings
===========

Each block's shortest bench was run once at the crossings, with the
commands that ``make crossings`` writes to ``build/crossings/commands.txt``,
for example ``signoff sim crossings/bentar_crossings.toml switch --corner
ss_cold --at temp=105 --out build/crossings/ss_hot.switch``. The cases are in
``crossings/cases.txt``: ss at 105 C (ss_hot), ff at 1.62 V (ff_low_supply),
ff at -40 C and 1.62 V (ff_cold_low_supply), ss transistors with low
passives (ss_passives_low), ff transistors with high passives
(ff_passives_high), and AVDD at 1.62 V with DVDD at 1.98 V
(avdd_low_dvdd_high) and the reverse (avdd_high_dvdd_low). The crossing
configuration simulates the array's schematic, not its extraction. The
comparator and kickback runs were made before the switch was replaced (they
do not contain it); the switch, drivers and conversion runs with the final
switch.

Each case adds its flags to ``signoff sim crossings/bentar_crossings.toml
BENCH``, as the table below gives.

===================  ===============================================
Case                 Flags
===================  ===============================================
ss_hot               ``--corner ss_cold --at temp=105``
ff_low_supply        ``--corner ff_hot --at vdd=1.62 --at dvdd=1.62``
ff_cold_low_supply   ``--corner ff_hot --at temp=-40 --at vdd=1.62
                     --at dvdd=1.62``
ss_passives_low      ``--corner ss_passives_low``
ff_passives_high     ``--corner ff_passives_high``
avdd_low_dvdd_high   ``--corner ss_cold --at dvdd=1.98``
avdd_high_dvdd_low   ``--corner ff_hot --at dvdd=1.62``
===================  ===============================================

The first drivers runs stopped, because the drivers deck still read ``vdd``
for its logic supply where the crossing corners set ``dvdd``. The deck now
reads ``dvdd``.

===================  ==========  ==========  ===========  =========  =========  ========
Case                 Injection   Droop       Droop        Settle     Resolve    Kick
                     (LSB)       fast (LSB)  quiet (LSB)  (ns)       fast (ns)  (LSB)
===================  ==========  ==========  ===========  =========  =========  ========
ss_hot               0.0031      0.0085      0.146        3.84       8.98       0.044
ff_low_supply        0.0105      0.0119      0.189        2.33       4.98       0.067
ff_cold_low_supply   0.0111      0.0000      0.0043       1.99       5.06       0.059
ss_passives_low      0.0063      0.0000      0.0043       2.66       9.50       0.012
ff_passives_high     0.0033      0.0077      0.120        2.78       3.94       0.128
avdd_low_dvdd_high   0.0090      0.0009      0.0034       3.13       11.13      0.014
avdd_high_dvdd_low   0.0104      0.0119      0.189        2.33       3.48       0.104
Limit                0.25        0.25        0.25         25         15
===================  ==========  ==========  ===========  =========  =========  ========

Every case gave no wrong decision in the comparator and kickback benches,
a time-constant spread under 0.031 ns and a tracking error under 0.03 LSB.
The quiet-mode droop at ff, 105 C and 1.62 V, 1.53 LSB with the first cut's
transmission gate, is 0.189 LSB with the bootstrapped switch.
The split-supply cases also ran the fast conversion of the eight inputs,
with the conversion logic that holds the switches in reset: 0.21 LSB of code
error and 23.3 uW with AVDD at 1.62 V and DVDD at 1.98 V (ss_cold), and
0.60 LSB and 73.8 uW with AVDD at 1.98 V and DVDD at 1.62 V (ff_hot), against
1 LSB. No block stopped working and no row missed at any crossing.

The runs above were made with the bootstrapped switch as the product's.
With the transmission gate of section 4.5 the same cases were run again
(``make crossings``, the cases and commands as above), and the table below
gives them. The comparator and kickback benches hold no switch and gave no
wrong decision in any case.

===================  ==========  ==========  ===========  ===========  =========  =========  ========
Case                 Spread      Injection   Droop        Droop        Settle     Resolve    Kick
                     (ns)        (LSB)       fast (LSB)   quiet (LSB)  (ns)       fast (ns)  (LSB)
===================  ==========  ==========  ===========  ===========  =========  =========  ========
ss_hot               0.309       0.277       0.0094       0.148        3.85       8.98       0.044
ff_low_supply        0.095       0.391       0.204        3.11         2.33       4.98       0.067
ff_cold_low_supply   0.256       0.530       0.0004       0.0058       2.00       5.06       0.059
ss_passives_low      0.572       0.318       0.0004       0.0058       2.67       9.50       0.012
ff_passives_high     0.033       0.293       0.0068       0.111        2.78       3.94       0.128
avdd_low_dvdd_high   0.888       0.226       0.0002       0.0037       3.14       11.13      0.014
avdd_high_dvdd_low   0.020       0.472       0.011        0.176        2.34       3.48       0.104
Limit                1           0.25        0.25         0.25         25         15
===================  ==========  ==========  ===========  ===========  =========  =========  ========

The gate misses two rows there. The injection error exceeds 0.25 LSB in
most cases, as at the sign-off corners (section 4.5). At ff, 105 C and
1.62 V the quiet-mode droop over 10 us is 3.11 LSB, and 0.204 LSB over the
fast-mode hold, because the pfet's gate sits only 0.42 V above its source in
hold and the low-threshold device leaks at 105 C. This is the first cut's
case (1.53 LSB over 5 us with its wider gate). It is listed in
``signoff/pending`` (``gate_droop_low_supply``), and the datasheet states
it (section 3.2). The redrawn bootstrapped switch of section 4.4 has not
been run there. The quiet conversion of the eight inputs there still reads
0.53 LSB of code error (``quiet`` at ff_hot with ``--at vdd=1.62``, a single
run). The split-supply
cases converted the eight inputs with 0.68 LSB of code error and 23.3 uW
(AVDD at 1.62 V, DVDD at 1.98 V, ss_cold) and 0.63 LSB and 115.5 uW (AVDD at
1.98 V, DVDD at 1.62 V, ff_hot). In the second case smp comes from DVDD at
1.62 V and drives the gate's first inverters on AVDD at 1.98 V, which
leaves their pfets 0.36 V of gate drive while smp is high; the share of the
power that this takes was not measured apart. No power row holds that case.

6 Model, logic and flow
=======================

6.1 Model run time
------------------

The first model integrated the plate voltage in 2 ns steps at every input
change, and its input moved on a grid of 1/32 of the clock. A ramp of
20480 fast-mode conversions then took 135 s of Icarus time and a sine of
4096 conversions 29 s. The input now moves only while the switches track,
on a grid of a quarter clock that is locked to the clock, each step is
solved exactly for a straight input, steps are at most 50 ns, and a plate
that has settled on a still input stops there. The ramp takes 12 s and the
sine 6.5 s, and an ideal parameter set still gives 62.0 dB for a full-scale
sine (``tests/test_model.py`` holds 60.96 dB at -1 dBFS).

6.2 Block simulations for the model
-----------------------------------

The following failures were met while building the model bench:

1. The comparator delay deck first ran its quiet-mode decisions with a
   500 ns clock and took 58 s. Quiet mode resolves within 20 ns at every
   corner (``comparator``, ss_cold), so those decisions now last 62.5 ns.
2. A ``.option seed`` placed after the sign-off's header did not change the
   mismatch draw (seeds 7 and 8 gave the same offsets, 1.76 LSB at 0.6 V,
   tt). The offset search therefore runs on the header's own fixed seed,
   with the mismatch models switched on by ``MC_MM_SWITCH``.
3. The deck reader of the command benches looked for an include only beside
   the including file, while the sign-off also looks from the project's
   root, so a harness included by its root path stopped the budget and model
   benches ("benches/benches/comparator.inc"). The reader now looks beside
   the file and then from the root, and a missing include fails.

6.3 MODE through reset
----------------------

The logic bench found that the first conversion after reset always ran in
fast mode. Reset cleared the MODE synchroniser, and the load was taken only
at the end of a conversion. The synchroniser now has no reset, and the load
follows MODE at the end of cycle 0, while the switches track. The logic
bench resets once in quiet mode, and the old logic fails it 17 times.

6.4 The circuit fault that the model must feel
----------------------------------------------

The first cut's planned fault, a sampling pfet drawn long, has no
counterpart in the bootstrapped switch. A long or narrow nfet raises its
resistance at every input alike, and a flat resistance in series with the
1 kOhm source delays the sampled sine without distorting it. The slip
chosen is a bootstrap capacitor drawn 6 um x 6 um in place of 14 um x 14 um.
The gate and y then take a share of the boost that grows with the input,
and the switch's resistance rises from 181 ohm at 0 V to 2.7 kohm at 1.2 V at
tt (392 ohm to 334 kohm at ss_cold). The model's SNDR falls to 55.98 dB at tt
and 7.6 dB at ss_cold against 56 dB (single runs of the model bench on a
patched copy, ``signoff sim signoff/bentar.toml model --corner tt`` and
``--corner ss_cold``).

The transmission gate's fault for the model is the one first planned, its
low-threshold pfet drawn 3.5 um long in place of 0.35 um
(``tests/faults/gate_long_pfet.patch``), for which the model bench read
40.7 dB SNDR at ss_cold (a single run, ``signoff sim signoff/bentar.toml
model --corner ss_cold -D switch=FILE`` on the patched netlist). With the
bootstrapped switch of section 4.4, a 6 um x 6 um capacitor kept the model's
SNDR at 59.5 dB at ss_cold (a single run of the model bench on the patched
netlist), so that fault now draws the capacitor 5 um x 5 um (17.7 dB at
ss_cold in the same bench).

6.5 The hold step in the model
------------------------------

The model first took the held value as a straight line of the plate voltage,
from held inputs of 0 and ±0.6 V. With the first cut's transmission gate it
read 60.3 dB SNDR at ss_cold, where a coherent 128-point sine on transistors
gave 56.8 dB, because the gate's hold step bends where its pfet stops
conducting. The model now takes each side's held value at 13 input levels
from 0 to 1.2 V, interpolated between them, and the switch's sampling delay
at 11 levels for a rising and for a falling input, from one run of the core
(``benches/model_core.sp``). The delay is the lag of a held value on a
1 V/us ramp less the lag that the model's own tracking gives, (1 kOhm +
R_switch) C_plate. It was 0.20 to 0.45 ns at ss_cold with the first cut's
gate, smallest at mid-scale where both devices conduct, and -0.70 to
-0.94 ns with the gate of section 4.5, whose 1 pF input capacitor adds about
1 ns of lag ahead of the switch that the model's tracking does not hold. It
differs by up to 50 ps between rising and falling inputs, also with a
0.5 ns step cap.

The row ``model_held_values`` compares the model's held differential values
with the core's for a 492.1875 kHz sine at -1 dBFS, sixteen hold edges 5/16
of a period apart (``benches/held_values.sp``). The table below gives the
largest difference with each form of the model, from single runs of the
agreement bench.

=========================  ===============  ===============  ===============  ================  ================
Model                      First cut, tt    First cut,       First cut,       Section 4.5, tt   Section 4.5,
                                            ss_cold          ff_hot                             ss_cold
=========================  ===============  ===============  ===============  ================  ================
Straight line              0.32 LSB         1.27 LSB         1.11 LSB         1.23 LSB          1.29 LSB
Curve                      0.22 LSB         0.33 LSB         0.14 LSB         1.21 LSB          1.10 LSB
Curve and delay            0.009 LSB        0.028 LSB        0.042 LSB        0.020 LSB         0.033 LSB
=========================  ===============  ===============  ===============  ================  ================

With the curve and the delay, the model reads 56.5 dB SNDR and 58.9 dB SFDR
at ss_cold with the first cut's gate, against 56.8 dB and 59.0 dB on
transistors. The code-density ramp was lengthened from 20480 to 81920
conversions (80 hits a code), because at 20 hits the bootstrapped build's
worst DNL at ff_hot moved between 0.18 and 0.34 LSB with the noise seed
alone, while with noise off both forms of the model gave 0.184 LSB.

7 Start-up
==========

The ``startup`` bench ramps DVDD from 0 V over 10 us and AVDD, VREF and the
inputs over 10 us from 2 us (or the reverse order), holds RST_N low until
12.6 us and converts +0.2416 V three times. It reads the junctions of both
sampling switches from the switch that the run simulates.

The first deck held the inputs at their final values from time zero. With
AVDD still at 0 V, the transmission gate's well tie xpinp, whose n-well sits
on AVDD, was forward biased from the input by 0.72 V. An input above AVDD
is outside what the IP allows, as for any CMOS input, so the deck now
powers the input's source with AVDD, and the datasheet states the
requirement. A deck with a 0.5 ns step cap took 20 minutes at tt without
finishing while the machine was loaded, and ngspice measures nothing in a
batch run that writes a rawfile, so the bench caps the step at 2 ns and
reads the codes and the reset release from the rawfile.

The gate of section 4.5 converts 622 three times at tt in the DVDD-first
order (ideal code 615, 7 LSB from the gain error) with at most 0.16 V of
forward bias (xswn's input to its p-well during the ramp), in a single run
of the bench.
