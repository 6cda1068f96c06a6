================
Bentar datasheet
================

10-bit differential SAR ADC, SKY130, 1 MS/s and 125 kS/s

1 Description
=============

Bentar converts a differential input around a 0.6 V common mode into a
10-bit offset-binary code. Its nominal full scale is ±1.2 V, set by VREF.
Capacitance on the top plates other than the array's narrows the range that
converts to between ±1.10 V and ±1.14 V, depending on the corner
(section 3.1). The input is sampled on the top plates of two binary-weighted
MIM arrays through CMOS transmission gates, each an nfet and a low-threshold
pfet whose wells follow the input while tracking. The charge that a gate
releases at the hold edge depends on the input, and its hold step bends
where the pfet stops conducting (section 4). The arrays switch
monotonically, so after each decision one bit capacitor of the higher side
falls from VREF to ground. A PMOS-input StrongARM latch compares the two top
plates. Its integration nodes carry a small load in fast mode and a larger
one in quiet mode, which lowers its noise at one eighth of the fast clock
rate.

With DVDD equal to AVDD, no part of the converter draws static bias current.
The sampling signal SMP comes from the logic on DVDD and drives the first
inverters of the switches' gate drivers, which sit on AVDD. With DVDD below
AVDD the pfets of those inverters keep part of their gate drive while SMP is
high, so the gate drivers draw current while the switches track. With AVDD
at 1.98 V and DVDD at 1.62 V at ff and 105 °C the analog core and reference
draw 115.5 µW in fast mode (``make crossings``, design notes, section 5),
against 45.4 µW with both supplies at 1.98 V (``conversion`` at ff_hot in
the CI run at commit b7f324b).

1.1 Builds
----------

The IP comes in two builds, which differ only in the sampling switch. This
datasheet describes the transmission gate, which is the specification's
switch. The second build samples through one nfet whose gate a capacitor
holds one supply above the input while tracking, so that its resistance and
hold step hardly depend on the input. The table below compares the figures
that the switch changes, from the CI run at commit b7f324b
(``signoff/bentar.toml`` and ``signoff/bentar_bootstrapped.toml``).

===============================================  ==========  ==================  ==================  =========
Figure                                           Condition   Transmission gate   Bootstrapped        Limit
===============================================  ==========  ==================  ==================  =========
Switch injection left after a line fit           worst       0.326 LSB, unmet    0.016 LSB           0.25 LSB
Switch time-constant spread                      worst       0.964 ns            0.066 ns            1 ns
Held-plate droop, ten decisions at 1 MHz         ff_hot      0.154 LSB           0.166 LSB           0.25 LSB
Largest voltage across a switch transistor       ff_hot      2.039 V, unmet      2.0053 V, unmet     1.98 V
SNDR near Nyquist, -1 dBFS, model                worst       57.95 dB            60.52 dB            56 dB
Code error after offset and gain removal, fast   worst       0.68 LSB            0.54 LSB            1 LSB
Analog and reference power, fast                 tt          31.3 µW             33.9 µW             50 µW
===============================================  ==========  ==================  ==================  =========

The bootstrapped switch must see DVDD before AVDD at power-up. With AVDD
first it forward-biases a junction by 0.50 V at tt (``startup`` with
``dvdd_first = 0``, design notes, section 4.4).

2 Pins
======

The IP has the pins listed below.

=========  =========  ======================================================================
Pin        Direction  Function
=========  =========  ======================================================================
VINP       in         positive analog input, 0 to 1.2 V, never above AVDD
VINN       in         negative analog input, 0 to 1.2 V, never above AVDD
VREF       supply     1.2 V reference, supplies the bottom-plate drivers
AVDD       supply     analog supply, 1.62 to 1.98 V
AVSS       supply     analog ground
DVDD       supply     logic supply, 1.62 to 1.98 V
DVSS       supply     logic ground
CLK        in         conversion clock, 16 MHz (fast) or 1 to 2 MHz (quiet, section 3.2)
RST_N      in         reset, active low, asserted asynchronously
MODE       in         0 selects fast mode, 1 selects quiet mode
DATA[9:0]  out        last conversion result, offset binary
VALID      out        high for one clock cycle when DATA changes
=========  =========  ======================================================================

3 Operation
===========

3.1 Conversion
--------------

A conversion takes 16 clock cycles in both modes. In cycles 0 to 5 the
switches track the inputs with every bottom plate at VREF. The switches open
on the rising edge that starts cycle 6. Cycles 6 to 15 make ten decisions,
D9 first. In each decision cycle the arrays settle while CLK is high and the
comparator evaluates while CLK is low. The decision is registered on the next
rising edge, and for D9 to D1 the higher side's capacitor of the next lower
bit falls to ground on that edge. DATA and VALID change on the rising edge
that starts the next cycle 0.

The code is 512 or more for a positive differential input. Capacitance on the
top plates other than the array's (wiring, the held switch, the comparator
input) attenuates the array's steps, so the codes reach 0 and 1023 inside
±1.2 V. The table below gives the gain, from the line fitted to the
transistor codes of the eight inputs (``conversion``), and the input range
that converts, from the model's bit steps (``model``, full_scale_v), both in
the CI run at commit b7f324b.

=======  ======================  ==========  ====================
Corner   Gain (codes per LSB)    Gain error  Input range
=======  ======================  ==========  ====================
tt       1.069                   +6.9 %      ±1.125 V
ss_cold  1.050                   +5.0 %      ±1.143 V
ff_hot   1.091                   +9.1 %      ±1.101 V
=======  ======================  ==========  ====================

Inputs beyond the range give code 0 or 1023. The converter's own tests keep
their inputs within ±1.0122 V.

3.2 Modes
---------

The two modes are given in the table below, quiet mode at both ends of its
clock range.

=====  ====  ======  =========  ==========  ========================
Mode   MODE  CLK     Rate       Track time  Half-cycle per decision
=====  ====  ======  =========  ==========  ========================
fast   0     16 MHz  1 MS/s     375 ns      31.25 ns
quiet  1     2 MHz   125 kS/s   3 us        250 ns
quiet  1     1 MHz   62.5 kS/s  6 us        500 ns
=====  ====  ======  =========  ==========  ========================

MODE passes through two flip-flops and sets the comparator load at the end of
cycle 0, while the switches track, so it changes the load only between
decisions of different conversions. A conversion runs in the mode that MODE
had two cycles before its cycle 0 ended, the first conversion after reset
included. The eight inputs give the same codes in both modes at tt and at
ff_hot, and quiet codes within 1 of the fast ones at ff_hot with a 1.62 V
supply (``conversion`` and ``quiet`` in the CI run at commit b7f324b).

Quiet mode must run with CLK from 1 MHz to 2 MHz. Above 2 MHz the quiet
load is not specified at the shorter half-cycle. At 1 MHz the held top
plates droop by 0.154 LSB over the ten decisions at ff_hot, where leakage is
highest (``switch`` at ff_hot in the CI run at commit b7f324b), and the
droop grows with the hold, so CLK must not go below 1 MHz. At ff, 105 °C and
1.62 V the held plates droop by more than 0.25 LSB in quiet mode when the
input moves during the hold (3.11 LSB over the 10 µs hold at 1 MHz, from
``make crossings``, design notes, section 5). That case is listed as open.
With an input that stays still, the eight inputs convert there with
0.531 LSB of code error (``quiet`` at ff_hot and 1.62 V in the CI run at
commit b7f324b).

To enter quiet mode, lower CLK to 2 MHz first and then raise MODE. To leave
it, lower MODE and keep CLK at 2 MHz for two more conversions before raising
it to 16 MHz.

3.3 Reset
---------

RST_N is asserted asynchronously and released on the second rising edge of
CLK after it rises. Reset returns every bottom plate to VREF, holds the
sampling switches open and the comparator in reset, and clears DATA and
VALID. The switches track from the release. A conversion in flight when
RST_N falls is dropped, and no VALID is given for it. The conversion timing
restarts at release, so the first conversion starts there and the first
VALID follows 16 cycles later.

The transmission gate holds no charge of its own, so at power-up RST_N only
needs to stay low until AVDD, DVDD and VREF have settled, and the first
conversion after its release is valid. In the ``startup`` bench (CI run at
commit b7f324b, tt) DVDD ramps from 0 V over 10 µs, AVDD, VREF and the
inputs ramp over 10 µs from 2 µs, RST_N is released 0.6 µs after they
settle, and
the first code for +0.2416 V equals the third (622). No junction of the
switches is forward-biased by more than 0.162 V on the way. No start-up
with AVDD ramped before DVDD is recorded for the transmission gate. VINP
and VINN must never rise above AVDD, during power-up included, because the
n-well of the gate's well tie sits on AVDD and an input above it
forward-biases that junction.

4 Performance
=============

The table below gives the performance at the three sign-off corners: tt (1.8
V, 27 °C), ss_cold (1.62 V, -40 °C, high RC) and ff_hot (1.98 V, 105 °C, low
RC), at the worst corner that the condition names. Every figure is from the CI
run at commit b7f324b of ``signoff run signoff/bentar.toml``, which judges
the transmission gate, and the run column names its bench. In the source
column, "extracted array" means every block as transistors with the array
extracted from its drawn layout on both sides and the logic co-simulated,
"schematic" a block bench on the block's own netlist, and "model" the
real-number model of section 5 with parameters from block simulations at the
corner.

==============================================  =============  ==================  =========  ===============  ======================
Parameter                                       Condition      Value               Limit      Source           Run
==============================================  =============  ==================  =========  ===============  ======================
Code error after offset and gain removal        fast, tt       0.33 LSB            1 LSB      extracted array  ``conversion``
Code error after offset and gain removal        fast, worst    0.68 LSB            1 LSB      extracted array  ``conversion``
Code error after offset and gain removal        quiet, tt      0.33 LSB            1 LSB      extracted array  ``quiet``
Code error after offset and gain removal        quiet, ff_hot  0.545 LSB           1 LSB      extracted array  ``quiet``
Offset, 3 sigma of 30 samples                   fast, tt       -3.31 to 2.69 LSB   ±12 LSB    extracted array  ``offset``
Code shift under 20 mV, 10 MHz on AVDD          worst          0 LSB               1 LSB      extracted array  ``supply_ripple``
Analog and reference power                      fast, tt       31.3 µW             50 µW      extracted array  ``conversion``
Analog and reference power                      quiet, tt      5.22 µW             8 µW       extracted array  ``quiet``
SNDR near Nyquist, -1 dBFS                      fast, worst    57.95 dB            56 dB      model            ``model``
DNL                                             fast, worst    0.20 LSB            0.3 LSB    model            ``model``
Largest code difference from the transistors    worst          1 LSB               1 LSB      model            ``agreement``
Largest held-value difference, model            worst          0.033 LSB           0.25 LSB   model            ``agreement``
Unit-capacitor budget, extracted parasitics     ff_hot         0.485 LSB           0.5 LSB    model            ``budget``
Switch time-constant spread                     worst          0.964 ns            1 ns       extracted array  ``switch``
Switch injection left after a line fit          worst          0.326 LSB, unmet    0.25 LSB   extracted array  ``switch``
Held-plate droop, ten decisions at 1 MHz        quiet, ff_hot  0.154 LSB           0.25 LSB   extracted array  ``switch``
Driver settling to 0.25 LSB                     worst          4.7 ns              25 ns      extracted array  ``drivers``
Comparator resolution, 0.1 LSB                  fast, worst    11.2 ns             15 ns      schematic        ``comparator``
Comparator noise, .noise estimate               fast, ff_hot   0.0647 LSB          0.067 LSB  schematic        ``comparator_noise``
Comparator noise, .noise estimate               quiet, ff_hot  0.050 LSB           0.3 LSB    schematic        ``comparator_noise``
Comparator offset change, D9 to D0, 3 sigma     tt             0.429 LSB           0.5 LSB    schematic        ``comparator_offset``
Largest bit-weight error of the drawn array     worst          0.0021 LSB          0.05 LSB   extracted array  ``bit_weights``
Largest voltage across a switch transistor      ff_hot         2.039 V, unmet      1.98 V     extracted array  ``switch_voltages``
==============================================  =============  ==================  =========  ===============  ======================

Two rows above are not met. The injection left after a line fit is
0.326 LSB at ff_hot, 0.283 LSB at ss_cold and 0.222 LSB at tt. The pfet of
the gate is 58 µm wide to hold the time-constant spread at ss_cold, and
where it conducts alone its channel charge lands on the plate, so the hold
step bends where the pfet stops conducting. The voltage across the switch's
transistors reaches 2.039 V at ff_hot (1.872 V at tt, 1.720 V at ss_cold),
above the 1.98 V top of the supply range, as its gates pass their rails by
50 to 60 mV at the track edge and SMP from the kit buffer already reaches
1.998 V there. Both rows are listed as open, with the attempts made to mend
them (design notes, section 4.5). The bit-weight row is judged by
``signoff/cdac_array.toml`` in the same CI run.

5 Dynamic performance and linearity
===================================

SNDR, SFDR, ENOB, INL and DNL come from the real-number model
(``model/bentar_model.sv``), simulated in Icarus around the same conversion
logic. The model tracks the input through the 1 kOhm source and the switch's
resistance against input voltage. At the hold edge it takes each plate's
tracked voltage at a sampling instant whose delay depends on the input level
and direction, maps it through that side's held value against input, and
adds thermal noise. It then steps each top plate by the bit weights of the
extracted array, and decides with the comparator's offset at each
decision's common mode, its noise and its delay against input. A decision
that has not resolved by the end of its half-cycle keeps the previous one,
as the comparator's SR latch does. Its parameters come from block
simulations that the ``model`` bench runs at the corner under test, which
the table below lists.

==========================================  =================================================================
Parameter                                   Source
==========================================  =================================================================
Bit ratios                                  the extracted array's C_k and C_k^TB
Held value against input, b8 step           a run of the analog core that holds each side at 13 inputs from
                                            0 to 1.2 V, interpolated between them
Sampling delay against input                the same run, with the input ramped at 1 V/µs into 11 of those
                                            levels, rising and falling
Unit mismatch                               one draw with the kit's MIM matching, fixed seed
Switch resistance against input             the switch at nine inputs from 0 to 1.2 V
Sampled thermal noise                       the budget's thermal term, drawn for every sample
Comparator offset against common mode       the offset search at 0.6 V down to 0.02 V, kit mismatch models on
Comparator noise                            the .noise estimate of the mode in use, drawn for every decision
Comparator delay against input              resolution at 1 mV, 0.1 mV and 20 µV, fitted as t0 + τ ln(1 V / abs(ΔV))
==========================================  =================================================================

The spectrum comes from 4096 coherent samples of a sine at 2047/4096 of the
sample rate and -1 dBFS of the corner's input range, and INL and DNL from a
code-density ramp of 81920 conversions over 102 % of that range (about 78
hits a code). Every random draw uses a fixed seed. The table below gives the
figures at each corner (``model`` and ``agreement`` in the CI run at commit
b7f324b). The agreement bench converts the eight inputs with the transistors
and the extracted array, and with the model at the same corner with its
noise and mismatch off, because the transistors have neither. It also
compares the model's held differential values with the transistors' for a
492 kHz sine at -1 dBFS, at sixteen phases.

====================================  ==========  ==========  ==========  =========
Figure                                tt          ss_cold     ff_hot      Limit
====================================  ==========  ==========  ==========  =========
SNDR, fast mode                       59.16 dB    57.95 dB    58.24 dB    56 dB
SFDR, fast mode                       64.6 dB     61.5 dB     62.1 dB
ENOB, fast mode                       9.53 bits   9.33 bits   9.38 bits
SNDR, quiet mode                      59.24 dB    58.86 dB    58.33 dB
DNL                                   0.134 LSB   0.094 LSB   0.197 LSB   0.3 LSB
INL, endpoint                         0.538 LSB   0.571 LSB   0.854 LSB
Largest code difference from model    1 LSB       1 LSB       1 LSB       1 LSB
Largest held-value difference         0.020 LSB   0.033 LSB   0.014 LSB   0.25 LSB
====================================  ==========  ==========  ==========  =========

The bend of the gate's hold step sets the bow of the INL and most of the
distortion. The bootstrapped build, whose hold step hardly depends on the
input, reads 60.52 to 60.80 dB SNDR and 0.13 to 0.17 LSB of INL in the same
CI run (``model`` of ``signoff/bentar_bootstrapped.toml``).

The plots below show the model's spectrum and its INL and DNL at the corner
with the lowest SNDR, drawn by ``doc/figures/make_figures.py`` from the
``model`` bench's outputs in the CI run at commit b7f324b.

.. image:: figures/model_spectrum.png

.. image:: figures/model_linearity.png

6 Unit capacitor
================

The unit is a 1.55 µm square of ``sky130_fd_pr__cap_mim_m3_1``, 5.8 fF at tt
and 4.6 fF at ff_hot. It is one drawable step above the smallest square for
which 3 sigma sampled thermal noise, 3 sigma comparator noise and the worst
INL or DNL from mismatch and parasitics stay within 0.5 LSB at ff_hot, the
worst corner (1.50 µm at 0.4937 LSB in the sweep below), following
section II of Minimum Unit Capacitance Calculation for Binary-Weighted
Capacitor Arrays. The table below gives the terms at the chosen unit
(``budget`` in the CI run at commit b7f324b, with the extracted array's
parasitics and the transmission gate).

========  =========  ==========  =========  =========
Corner    Thermal    Comparator  Mismatch   Total
========  =========  ==========  =========  =========
tt        0.106 LSB  0.142 LSB   0.128 LSB  0.376 LSB
ss_cold   0.084 LSB  0.090 LSB   0.122 LSB  0.297 LSB
ff_hot    0.133 LSB  0.217 LSB   0.135 LSB  0.485 LSB
========  =========  ==========  =========  =========

The budget bench also sweeps the unit's side at each corner, with every
other term as simulated. The table below gives part of that sweep at ff_hot
(the ``budget`` bench's ``sweep.csv`` in the CI run at commit b7f324b, with
the extracted array's parasitics and the transmission gate). The unit's
value is the one at ff_hot.

=========  =========  ==========  ==========  ==========  ==========
Side       Unit       Thermal     Comparator  Mismatch    Total
=========  =========  ==========  ==========  ==========  ==========
1.00 µm    1.98 fF    0.1938 LSB  0.2428 LSB  0.1916 LSB  0.6281 LSB
1.20 µm    2.80 fF    0.1661 LSB  0.2302 LSB  0.1667 LSB  0.5630 LSB
1.40 µm    3.77 fF    0.1451 LSB  0.2218 LSB  0.1469 LSB  0.5139 LSB
1.45 µm    4.03 fF    0.1407 LSB  0.2202 LSB  0.1427 LSB  0.5035 LSB
1.50 µm    4.30 fF    0.1365 LSB  0.2187 LSB  0.1386 LSB  0.4937 LSB
1.55 µm    4.58 fF    0.1325 LSB  0.2173 LSB  0.1347 LSB  0.4845 LSB
1.60 µm    4.88 fF    0.1288 LSB  0.2160 LSB  0.1311 LSB  0.4759 LSB
1.80 µm    6.12 fF    0.1157 LSB  0.2118 LSB  0.1181 LSB  0.4456 LSB
2.00 µm    7.52 fF    0.1049 LSB  0.2087 LSB  0.1074 LSB  0.4211 LSB
2.20 µm    9.05 fF    0.0960 LSB  0.2063 LSB  0.0984 LSB  0.4008 LSB
=========  =========  ==========  ==========  ==========  ==========

The plot below gives the whole sweep at the corner with the largest budget,
from the same run.

.. image:: figures/budget_sweep.png

7 Conversion logic
==================

The conversion logic (``rtl/sar_logic.sv``) passes a self-checking testbench
around the model (``tb/logic_bench.sv``) and a reset test in Icarus
(``tb/reset_bench.sv``), and goes through the kit's stock OpenROAD flow with
sky130_fd_sc_hd (``flow/``), at the slow (ss, -40 °C, 1.60 V) and fast (ff,
-40 °C, 1.95 V) Liberty corners with a 5 % derate. The kit has no views at
1.62 V and 1.98 V, so the nearest are used. The table below gives the
figures of the CI run at commit b7f324b.

==============================================  ==========  ==========  ===========
Figure                                          Value       Limit       Run
==============================================  ==========  ==========  ===========
Failures of the logic bench (3045 codes)        0           0           ``logic``
Unknown outputs after reset                     0           0           ``logic``
Routing, antenna and unrouted-net violations    0           0           ``flow``
Worst setup slack, slow and fast                2.66 ns     0 ns        ``flow``
Worst hold slack, slow and fast                 0.104 ns    0 ns        ``flow``
==============================================  ==========  ==========  ===========

8 Area
======

The table below gives the area of each part. Only the capacitor array is
drawn. The logic's area is the core area of the flow's placement at 40 %
utilisation. The other blocks are not drawn, so their area is an estimate
from their devices (``python3 -m bentar.area`` at commit b7f324b): each transistor takes
W (L + 0.58 µm), the transistors together take three times their sum, and
each MIM capacitor takes its plate with 0.84 µm of spacing in x and y.

========================  ======  ==============  ==============  =========================
Part                      Count   Each            Total           Source
========================  ======  ==============  ==============  =========================
Capacitor array           2       7322 µm²        14645 µm²       drawn (``cdac_array.area_um2``)
Conversion logic          1       4755 µm²        4755 µm²        OpenROAD flow (``flow``)
Sampling switch           2       814 µm²         1628 µm²        estimate from devices
Bottom-plate drivers      2       1201 µm²        2402 µm²        estimate from devices
Comparator                1       972 µm²         972 µm²         estimate from devices
Whole IP, before routing                          24402 µm²
========================  ======  ==============  ==============  =========================

The drivers' estimate is mostly their 30 µm x 30 µm VREF decoupling
capacitor, and the sampling switch's is mostly its 1 pF input capacitor
(522 µm² of its 814 µm²). The array's and the logic's areas are from the CI
run at commit b7f324b. The drawn array is shown below (``layout/plot.py``,
from the layout that ``layout/cdac_array.py`` draws, plotted when the script
was last changed at commit bfc8b1c). The CI run at commit b7f324b drew the
same layout and found it clean in DRC and LVS.

.. image:: figures/cdac_array.png
