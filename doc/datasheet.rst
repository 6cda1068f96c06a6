================
Bentar datasheet
================

10-bit differential SAR ADC, SKY130, 1 MS/s and 125 kS/s

1 Description
=============

Bentar converts a differential input of up to ±1.2 V around a 0.6 V common
mode into a 10-bit offset-binary code. The input is sampled on the top plates
of two binary-weighted MIM arrays through bootstrapped nfet switches, whose
gate is held one supply above the input while tracking, so that their
resistance and the charge that they release at the hold edge do not depend on
the input. The arrays
switch monotonically, so after each decision one bit capacitor of the higher
side falls from VREF to ground. A PMOS-input StrongARM latch compares the two
top plates. Its integration nodes carry a small load in fast mode and a larger
one in quiet mode, which lowers its noise at one eighth of the fast clock
rate. No part of the converter draws static bias current.

2 Pins
======

The IP has the pins listed below.

=========  =========  =========================================================
Pin        Direction  Function
=========  =========  =========================================================
VINP       in         positive analog input, 0 to 1.2 V
VINN       in         negative analog input, 0 to 1.2 V
VREF       supply     1.2 V reference, supplies the bottom-plate drivers
AVDD       supply     analog supply, 1.62 to 1.98 V
AVSS       supply     analog ground
DVDD       supply     logic supply, 1.62 to 1.98 V
DVSS       supply     logic ground
CLK        in         conversion clock, 16 MHz (fast) or 1 to 2 MHz (quiet)
RST_N      in         reset, active low, asserted asynchronously
MODE       in         0 selects fast mode, 1 selects quiet mode
DATA[9:0]  out        last conversion result, offset binary
VALID      out        high for one clock cycle when DATA changes
=========  =========  =========================================================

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
input) attenuates the array's steps, so the codes reach 0 and 1023 slightly
inside ±1.2 V. The table below gives the gain, from the line fitted to the
transistor codes of the eight inputs (``conversion``), and the input range
that converts, from the model's bit steps (``model``, full_scale_v), both in
the CI run at commit a97c1da.

=======  ======================  ==========  ====================
Corner   Gain (codes per LSB)    Gain error  Input range
=======  ======================  ==========  ====================
tt       1.049                   +4.9 %      ±1.144 V
ss_cold  1.041                   +4.1 %      ±1.154 V
ff_hot   1.060                   +6.0 %      ±1.133 V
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
included. The eight inputs give the same codes in both modes at tt, and quiet
codes within 1 of the fast ones at ff_hot (``conversion`` and ``quiet`` in the
CI run at commit a97c1da). Quiet mode must run with CLK from 1 MHz to 2 MHz.
Above 2 MHz the quiet load is not specified at the shorter half-cycle. Below 1
MHz the held top plates droop by more than 0.25 LSB over the ten decisions at
ff_hot, where leakage is highest (0.17 LSB at 1 MHz, ``switch`` at ff_hot in
the CI run at commit a97c1da). To enter quiet mode, lower CLK to 2 MHz first
and then raise MODE. To leave it, lower MODE and keep CLK at 2 MHz for two
more conversions before raising it to 16 MHz.

3.3 Reset
---------

RST_N is asserted asynchronously and released on the second rising edge of
CLK after it rises. Reset returns every bottom plate to VREF, opens the
sampling switches, so that their bootstrap capacitors charge, holds the
comparator in reset and clears DATA and VALID. The switches track from the
release. Hold RST_N low for at least two clock cycles after power-up, so
that the first conversion samples with charged bootstrap capacitors.
A conversion in flight when RST_N falls is dropped, and no VALID is given
for it. The conversion timing restarts at release, so the first conversion
starts there and the first VALID follows 16 cycles later.

4 Performance
=============

The table below gives the performance at the three sign-off corners: tt (1.8
V, 27 °C), ss_cold (1.62 V, -40 °C, high RC) and ff_hot (1.98 V, 105 °C, low
RC), at the worst corner that the condition names. Every figure is from the CI
run at commit a97c1da of ``signoff run signoff/bentar.toml``, and the run
column names its bench. In the source column, "extracted array" means every
block as transistors with the array extracted from its drawn layout on both
sides and the logic co-simulated, "schematic" a block bench on the block's own
netlist, and "model" the real-number model of section 5 with parameters from
block simulations at the corner.

==============================================  =============  ==========  =========  ===============  ======================
Parameter                                       Condition      Value       Limit      Source           Run
==============================================  =============  ==========  =========  ===============  ======================
Code error after offset and gain removal        fast, tt       0.54 LSB    1 LSB      extracted array  ``conversion``
Code error after offset and gain removal        fast, worst    0.54 LSB    1 LSB      extracted array  ``conversion``
Code error after offset and gain removal        quiet, tt      0.54 LSB    1 LSB      extracted array  ``quiet``
Code error after offset and gain removal        quiet, ff_hot  0.44 LSB    1 LSB      extracted array  ``quiet``
Offset, 3 sigma of 30 samples                   fast, tt       4.22 LSB    12 LSB     extracted array  ``offset``
Code shift under 20 mV, 10 MHz on AVDD          worst          0 LSB       1 LSB      extracted array  ``supply_ripple``
Analog and reference power                      fast, tt       31.2 µW     50 µW      extracted array  ``conversion``
Analog and reference power                      quiet, tt      5.20 µW     8 µW       extracted array  ``quiet``
SNDR near Nyquist, -1 dBFS                      fast, worst    60.5 dB     56 dB      model            ``model``
DNL                                             fast, worst    0.29 LSB    0.3 LSB    model            ``model``
Largest code difference from the transistors    worst          1 LSB       1 LSB      model            ``agreement``
Unit-capacitor budget, extracted parasitics     ff_hot         0.483 LSB   0.5 LSB    model            ``budget``
Switch time-constant spread                     worst          0.021 ns    1 ns       extracted array  ``switch``
Switch injection left after a line fit          worst          0.0091 LSB  0.25 LSB   extracted array  ``switch``
Held-plate droop, ten decisions at 1 MHz        quiet, ff_hot  0.17 LSB    0.25 LSB   extracted array  ``switch``
Driver settling to 0.25 LSB                     worst          4.7 ns      25 ns      extracted array  ``drivers``
Comparator resolution, 0.1 LSB                  fast, worst    11.2 ns     15 ns      schematic        ``comparator``
Comparator noise, .noise estimate               fast, ff_hot   0.0647 LSB  0.067 LSB  schematic        ``comparator_noise``
Comparator noise, .noise estimate               quiet, ff_hot  0.050 LSB   0.3 LSB    schematic        ``comparator_noise``
Comparator offset change, D9 to D0, 3 sigma     tt             0.429 LSB   0.5 LSB    schematic        ``comparator_offset``
Largest bit-weight error of the drawn array     worst          0.0021 LSB  0.05 LSB   extracted array  ``bit_weights``
Largest voltage across a switch transistor      ff_hot         2.62 V      1.98 V     extracted array  ``switch_voltages``
==============================================  =============  ==========  =========  ===============  ======================

Every row above is met except the voltage across the switch's transistors.
The bootstrap's edges put up to 2.62 V across some of its devices for under
0.5 ns at ff_hot (2.33 V at tt, 2.13 V at ss_cold), above the 1.98 V top of
the supply range. It is listed as open, with the attempts made to mend it.

5 Dynamic performance and linearity
===================================

SNDR, SFDR, ENOB, INL and DNL come from the real-number model
(``model/bentar_model.sv``), simulated in Icarus around the same conversion
logic. The model tracks the input through the 1 kOhm source and the switch's
resistance against input voltage, samples with thermal noise, steps each
top plate by the bit weights of the extracted array, and decides with the
comparator's offset at each decision's common mode, its noise and its delay
against input. A decision that has not resolved by the end of its
half-cycle keeps the previous one, as the comparator's SR latch does. Its
parameters come from block simulations that the ``model`` bench runs at the
corner under test, which the table below lists.

==========================================  =================================================================
Parameter                                   Source
==========================================  =================================================================
Bit ratios                                  the extracted array's C_k and C_k^TB
Sampling gain, pedestal, b8 step            a run of the analog core with held inputs of 0 and ±0.6 V
Unit mismatch                               one draw with the kit's MIM matching, fixed seed
Switch resistance against input             the switch at nine inputs from 0 to 1.2 V
Sampled thermal noise                       the budget's thermal term, drawn for every sample
Comparator offset against common mode       the offset search at 0.6 V down to 0.02 V, kit mismatch models on
Comparator noise                            the .noise estimate of the mode in use, drawn for every decision
Comparator delay against input              resolution at 1 mV, 0.1 mV and 20 µV, fitted as t0 + τ ln(1 V / abs(ΔV))
==========================================  =================================================================

The spectrum comes from 4096 coherent samples of a sine at 2047/4096 of the
sample rate and -1 dBFS of the corner's input range, and INL and DNL from a
code-density ramp of 20480 conversions over 102 % of that range (19.6 hits a
code). Every random draw uses a fixed seed. The table below gives the figures
at each corner (``model`` and ``agreement`` in the CI run at commit a97c1da).
The agreement bench converts the eight inputs with the transistors and the
extracted array, and with the model at the same corner with its noise and
mismatch off, because the transistors have neither.

====================================  ==========  ==========  ==========  =========
Figure                                tt          ss_cold     ff_hot      Limit
====================================  ==========  ==========  ==========  =========
SNDR, fast mode                       60.67 dB    60.77 dB    60.52 dB    56 dB
SFDR, fast mode                       83.1 dB     83.8 dB     82.2 dB
ENOB, fast mode                       9.79 bits   9.80 bits   9.76 bits
SNDR, quiet mode                      60.76 dB    60.82 dB    60.66 dB
DNL                                   0.235 LSB   0.184 LSB   0.286 LSB   0.3 LSB
INL                                   0.198 LSB   0.158 LSB   0.217 LSB
Largest code difference from model    1 LSB       1 LSB       1 LSB       1 LSB
====================================  ==========  ==========  ==========  =========

The plots below show the model's spectrum and its INL and DNL at the corner
with the lowest SNDR.

.. image:: figures/model_spectrum.png

.. image:: figures/model_linearity.png

6 Unit capacitor
================

The unit is a 1.55 µm square of ``sky130_fd_pr__cap_mim_m3_1``, 5.8 fF at tt
and 4.6 fF at ff_hot. It is one drawable step above the smallest square for
which 3 sigma sampled thermal noise, 3 sigma comparator noise and the worst
INL or DNL from mismatch and parasitics stay within 0.5 LSB at ff_hot, the
worst corner (1.50 µm at 0.492 LSB in the sweep below),
following section II of Minimum Unit Capacitance Calculation for
Binary-Weighted Capacitor Arrays. The table below gives the terms at the
chosen unit (``budget`` in the CI run at commit a97c1da, with the extracted array's
parasitics).

========  =========  ==========  =========  =========
Corner    Thermal    Comparator  Mismatch   Total
========  =========  ==========  =========  =========
tt        0.106 LSB  0.141 LSB   0.128 LSB  0.375 LSB
ss_cold   0.084 LSB  0.090 LSB   0.122 LSB  0.296 LSB
ff_hot    0.132 LSB  0.216 LSB   0.135 LSB  0.483 LSB
========  =========  ==========  =========  =========

The budget bench also sweeps the unit's side at each corner, with every
other term as simulated. The table below gives part of that sweep at ff_hot
(the ``budget`` bench's ``sweep.csv`` in the CI run at commit a97c1da, with the extracted
array's parasitics and the bootstrapped switch). The unit's value is the one at ff_hot.

=========  =========  =========  ==========  =========  =========
Side       Unit       Thermal    Comparator  Mismatch   Total
=========  =========  =========  ==========  =========  =========
1.00 µm    1.98 fF    0.194 LSB  0.240 LSB   0.191 LSB  0.625 LSB
1.20 µm    2.80 fF    0.166 LSB  0.228 LSB   0.167 LSB  0.560 LSB
1.40 µm    3.77 fF    0.145 LSB  0.220 LSB   0.147 LSB  0.512 LSB
1.45 µm    4.03 fF    0.141 LSB  0.219 LSB   0.143 LSB  0.502 LSB
1.50 µm    4.30 fF    0.136 LSB  0.217 LSB   0.139 LSB  0.492 LSB
1.55 µm    4.58 fF    0.133 LSB  0.216 LSB   0.135 LSB  0.483 LSB
1.60 µm    4.88 fF    0.129 LSB  0.215 LSB   0.131 LSB  0.474 LSB
1.80 µm    6.12 fF    0.116 LSB  0.211 LSB   0.118 LSB  0.445 LSB
2.00 µm    7.52 fF    0.105 LSB  0.208 LSB   0.107 LSB  0.420 LSB
2.20 µm    9.05 fF    0.096 LSB  0.206 LSB   0.098 LSB  0.400 LSB
=========  =========  =========  ==========  =========  =========

The plot below gives the whole sweep at the corner with the largest budget.

.. image:: figures/budget_sweep.png

7 Conversion logic
==================

The conversion logic (``rtl/sar_logic.sv``) passes a self-checking testbench
around the model (``tb/logic_bench.sv``) and a reset test in Icarus
(``tb/reset_bench.sv``), and goes through the kit's stock OpenROAD flow with
sky130_fd_sc_hd (``flow/``), at the slow (ss, -40 °C, 1.60 V) and fast (ff,
-40 °C, 1.95 V) Liberty corners with a 5 % derate. The kit has no views at
1.62 V and 1.98 V, so the nearest are used. The table below gives the
figures of the CI run at commit a97c1da.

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
from their devices (``python3 -m bentar.area``): each transistor takes
W (L + 0.58 µm), the transistors together take three times their sum, and
each MIM capacitor takes its plate with 0.84 µm of spacing in x and y.

========================  ======  ==============  ==============  =========================
Part                      Count   Each            Total           Source
========================  ======  ==============  ==============  =========================
Capacitor array           2       7322 µm²        14645 µm²       drawn (``cdac_array.area_um2``)
Conversion logic          1       4755 µm²        4755 µm²        OpenROAD flow (``flow``)
Sampling switch           2       344 µm²         688 µm²         estimate from devices
Bottom-plate drivers      2       1201 µm²        2402 µm²        estimate from devices
Comparator                1       972 µm²         972 µm²         estimate from devices
Whole IP, before routing                          23462 µm²
========================  ======  ==============  ==============  =========================

The drivers' estimate is mostly their 30 µm x 30 µm VREF decoupling
capacitor. The drawn array is shown below (``layout/plot.py``, from the
layout that ``layout/cdac_array.py`` draws, plotted when the script was last
changed at commit bfc8b1c; the CI run at commit a97c1da drew the same
layout and found it clean in DRC and LVS).

.. image:: figures/cdac_array.png
