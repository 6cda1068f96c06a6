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
