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
together. The switch is now one standard nfet whose gate a charged 400 fF
capacitor holds one supply above the input while tracking, in a p-well that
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
ff_hot, so the committed switch is kept and the row stays unmet and listed.
Meeting it needs a change of structure, such as holding the rail-side
nodes below the rail or cancelling the channel charge of xgo1, which was not
built.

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

===================  ==========  ==========  ==========  =========  =========  ========
Case                 Injection   Droop       Droop       Settle     Resolve    Kick
                     (LSB)       fast (LSB)  quiet (LSB) (ns)       fast (ns)  (LSB)
===================  ==========  ==========  ==========  =========  =========  ========
ss_hot               0.0031      0.0085      0.146       3.84       8.98       0.044
ff_low_supply        0.0105      0.0119      0.189       2.33       4.98       0.067
ff_cold_low_supply   0.0111      0.0000      0.0043      1.99       5.06       0.059
ss_passives_low      0.0063      0.0000      0.0043      2.66       9.50       0.012
ff_passives_high     0.0033      0.0077      0.120       2.78       3.94       0.128
avdd_low_dvdd_high   0.0090      0.0009      0.0034      3.13       11.13      0.014
avdd_high_dvdd_low   0.0104      0.0119      0.189       2.33       3.48       0.104
Limit                0.25        0.25        0.25        25         15
===================  ==========  ==========  ==========  =========  =========  ========

Every case gave no wrong decision in the comparator and kickback benches,
a time-constant spread under 0.031 ns and a tracking error under 0.03 LSB.
The quiet-mode droop at ff, 105 C and 1.62 V, 1.53 LSB with the first cut's
transmission gate, is 0.189 LSB with the bootstrapped switch.
The split-supply cases also ran the fast conversion of the eight inputs,
with the conversion logic that holds the switches in reset: 0.21 LSB of code
error and 23.3 uW with AVDD at 1.62 V and DVDD at 1.98 V (ss_cold), and
0.60 LSB and 73.8 uW with AVDD at 1.98 V and DVDD at 1.62 V (ff_hot), against
1 LSB. No block stopped working and no row missed at any crossing.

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
