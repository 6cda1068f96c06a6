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
inside ±1.2 V. At tt the gain is about 1.06 codes per nominal LSB
(``conversion``, tt), so full scale is about ±1.14 V.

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

MODE passes through two flip-flops and is taken at cycle 0, so it changes
the comparator load only between conversions. Quiet mode must run with CLK
from 1 MHz to 2 MHz. Above 2 MHz the quiet load is not specified at the
shorter half-cycle. Below 1 MHz the held top plates droop by more than
0.25 LSB over the ten decisions at ff_hot, where leakage is highest (0.17 LSB
at 1 MHz, ``switch`` at ff_hot in the CI run). To enter quiet mode, lower CLK to 2 MHz first and then raise
MODE. To leave it, lower MODE and keep CLK at 2 MHz for two more
conversions before raising it to 16 MHz.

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

The table below gives the performance at the three sign-off corners: tt
(1.8 V, 27 °C), ss_cold (1.62 V, -40 °C, high RC) and ff_hot (1.98 V, 105 °C,
low RC). Every figure is from the CI run of ``signoff run
signoff/bentar.toml``, and the run column names its bench. The converter
figures simulate every block as transistors with the array extracted from its
drawn layout on both sides and the logic co-simulated. The comparator figures
come from its own benches on its schematic.

==============================================  =============  ==========  =========  ======================
Parameter                                       Condition      Value       Limit      Run
==============================================  =============  ==========  =========  ======================
Code error after offset and gain removal        fast, tt       0.54 LSB    1 LSB      ``conversion``
Code error after offset and gain removal        fast, ff_hot   0.42 LSB    1 LSB      ``conversion``
Code error after offset and gain removal        quiet, tt      0.54 LSB    1 LSB      ``quiet``
Code error after offset and gain removal        quiet, ff_hot  0.44 LSB    1 LSB      ``quiet``
                                                at 1.98 V
Offset, 3 sigma of 30 samples                   fast, tt       4.22 LSB    12 LSB     ``offset``
Code shift under 20 mV, 10 MHz on AVDD          worst          0 LSB       1 LSB      ``supply_ripple``
Analog and reference power                      fast, tt       31.2 µW     50 µW      ``conversion``
Analog and reference power                      quiet, tt      5.20 µW     8 µW       ``quiet``
Unit-capacitor budget, extracted parasitics     ff_hot         0.483 LSB   0.5 LSB    ``budget``
Switch injection left after a line fit          tt             0.0091 LSB  0.25 LSB   ``switch``
Held-plate droop, ten decisions at 1 MHz        quiet, ff_hot  0.17 LSB    0.25 LSB   ``switch``
Comparator noise, .noise estimate               fast, ff_hot   0.0647 LSB  0.067 LSB  ``comparator_noise``
Comparator noise, .noise estimate               quiet, ff_hot  0.050 LSB   0.3 LSB    ``comparator_noise``
Comparator offset change, D9 to D0, 3 sigma     tt             0.429 LSB   0.5 LSB    ``comparator_offset``
Largest bit-weight error of the drawn array     ff_hot         0.0021 LSB  0.05 LSB   ``bit_weights``
==============================================  =============  ==========  =========  ======================

SNDR, INL and DNL come from the real-number model, which is not built yet.
The drawn capacitor array covers 7322 µm² (about 128 by 57 µm, one side,
from the sign-off's ``cdac_array.area_um2``). The other blocks are not drawn
yet, so the area of the whole IP is not known.

5 Unit capacitor
================

The unit is a 1.55 µm square of ``sky130_fd_pr__cap_mim_m3_1``, 5.8 fF at tt
and 4.6 fF at ff_hot. It is one drawable step above the smallest square for
which 3 sigma sampled thermal noise, 3 sigma comparator noise and the worst
INL or DNL from mismatch and parasitics stay within 0.5 LSB at ff_hot, the
worst corner (1.50 µm at 0.492 LSB in the sweep below),
following section II of Minimum Unit Capacitance Calculation for
Binary-Weighted Capacitor Arrays. The table below gives the terms at the
chosen unit (``budget`` in the CI run, with the extracted array's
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
(the ``budget`` bench's ``sweep.csv`` in the CI run, with the extracted
array's parasitics and the bootstrapped switch). The unit's value is the one at ff_hot.

=========  =========  =========  ==========  =========  =========
Side       Unit       Thermal    Comparator  Mismatch   Total
=========  =========  =========  ==========  =========  =========
1.00 µm    1.98 fF   0.194 LSB  0.240 LSB   0.191 LSB  0.625 LSB
1.20 µm    2.80 fF   0.166 LSB  0.228 LSB   0.167 LSB  0.560 LSB
1.40 µm    3.77 fF   0.145 LSB  0.220 LSB   0.147 LSB  0.512 LSB
1.45 µm    4.03 fF   0.141 LSB  0.219 LSB   0.143 LSB  0.502 LSB
1.50 µm    4.30 fF   0.136 LSB  0.217 LSB   0.139 LSB  0.492 LSB
1.55 µm    4.58 fF   0.133 LSB  0.216 LSB   0.135 LSB  0.483 LSB
1.60 µm    4.88 fF   0.129 LSB  0.215 LSB   0.131 LSB  0.474 LSB
1.80 µm    6.12 fF   0.116 LSB  0.211 LSB   0.118 LSB  0.445 LSB
2.00 µm    7.52 fF   0.105 LSB  0.208 LSB   0.107 LSB  0.420 LSB
2.20 µm    9.05 fF   0.096 LSB  0.206 LSB   0.098 LSB  0.400 LSB
=========  =========  =========  ==========  =========  =========
