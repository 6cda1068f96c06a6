=====================
Bentar design review
=====================

1 Scope
=======

The converter plan was reviewed against the specification before design work
began. Each finding below was shown by a worked case. The first table holds the
findings of the first review (DR1 to DR12), which were fixed in the plan before
any block was drawn. The second holds the cases of a second review of the plan
(R1 to R4), which reached the project while the first blocks were being built.
The third holds the review of the first cut's netlists and waveforms, and of
the plan for the drawn array.

2 First review
==============

The table below gives each finding with its failing case, the fix now in the
design and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ss_cold, 1.62 V, an input near 0.81 V leaves both devices of a
       standard-threshold transmission gate off, so tracking keeps tens of LSB
       of the previous sample.
     - high
     - First a pfet_01v8_lvt beside the nfet; now a bootstrapped nfet_01v8
       alone, in a p-well isolated by deep n-well that follows the input
       while tracking. Its gate is one supply above the input and it has no
       body effect, so it conducts alike over the whole range (108 to 113 ohm
       at ss_cold).
     - ``switch`` (on-resistance across 0 to 1.2 V, time-constant spread) at
       every corner, ``code_error`` at ss_cold
   * - DR2
     - The nfet_01v8_lvt leaks about 0.35 nA/um at ff_hot, so a wide switch
       droops a held top plate by 0.7 LSB over ten fast decisions.
     - medium
     - A droop limit of 0.25 LSB over the hold at ff_hot, met by the switch's
       device choice and size.
     - ``switch`` (droop in fast and quiet mode), ``code_error`` at ff_hot
   * - DR3
     - A pfet_01v8 input pair has no headroom at ss_cold with 0.6 V common
       mode, so D9 is never resolved in 31.25 ns.
     - high
     - pfet_01v8_lvt pair, resolution and noise checked at 0.6 V and 0.05 V
       common mode.
     - ``comparator`` (resolution time), ``comparator_noise``, ``code_error``
       at ss_cold
   * - DR4
     - The pair's offset budget left out the factor of the square root of two
       and used the wrong device, and a 30-sample 3-sigma can read 1.26 times
       high.
     - medium
     - 7 LSB for the pair (at least 8 um\ :sup:`2` a device), a true total of
       at most 9.5 LSB.
     - ``offset`` (30 samples)
   * - DR5
     - A single 0 V conversion hides an offset that differs between D9 and the
       later decisions, with missing codes near mid-scale.
     - medium
     - Offset from a line through the codes of 0 and +-0.15 V, and a sample
       whose codes are not monotonic fails.
     - ``offset`` and its post
   * - DR6
     - At ff_hot the MIM is 1.78 fF/um\ :sup:`2`, so a 1.5 um unit misses the
       0.5 LSB budget.
     - medium
     - ff_hot is the sizing corner, and the budget tool sweeps the unit.
     - ``budget`` at every corner, sweep table in the datasheet
   * - DR7
     - The comparator's noise and power shares disagreed, so the quiet-mode
       comparator alone would need 8 uW.
     - medium
     - 0.067 LSB rms at 2.1 pJ a decision in fast mode, 0.05 LSB at 3.6 pJ in
       quiet mode, load ratio 1.8.
     - ``comparator`` (energy), ``comparator_noise``, ``power_fast``,
       ``power_quiet``
   * - DR8
     - A 0.25 ns time-constant spread limit was five times tighter than 56 dB
       needs, and forced a switch with more parasitics.
     - medium
     - A 1.0 ns limit, and the model carries the on-resistance against input.
     - ``switch`` (time-constant spread), ``sndr``
   * - DR9
     - The quiet deck at the fast deck's step settings needs about 40 CPU
       minutes, past the time-out.
     - medium
     - The quiet deck has its own step cap and time budget.
     - ``quiet`` CPU time in the README
   * - DR10
     - With only ``.sv`` files vlnggen builds a library named ``.so``, so no
       whole-converter deck loads the logic.
     - low
     - The d_cosim wrapper is ``rtl/sar_cosim.v`` and comes first.
     - ``make cosim`` in CI, every whole-converter deck
   * - DR11
     - An input at 90 % of full scale clips to code 0 once the top-plate
       parasitic passes 10.7 % of the array.
     - low
     - Test inputs within +-85 % of full scale, every bit toggling for gains
       of 0.85 to 1.
     - ``conversion`` post, which fails on code 0 or 1023
   * - DR12
     - Leaving quiet mode while the clock speeds up runs up to 18 cycles with
       the quiet load at 31.25 ns half-cycles.
     - low
     - The datasheet gives the order of mode changes.
     - Datasheet section on modes, logic bench (pending)

3 Second review
===============

The table below gives each case of the second review, with what was run and
how it was resolved.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Resolution
     - Covered by
   * - R1
     - Hold droop was limited in fast mode only. Quiet mode holds for 5 us, so
       the same switch could droop about 2 LSB at ff_hot, depending on input.
     - medium
     - Fixed. The droop limit of 0.25 LSB now holds for the 5 us quiet hold too, at every corner, with the plate held at one extreme and the input at the other. The switch uses a standard-threshold nfet with 8 um fingers, and a quiet conversion is run at ff_hot.
     - ``switch`` (row ``switch_droop_quiet``), ``quiet`` at ff_hot (row ``quiet_code_error_hot``)
   * - R2
     - The comparator's offset moves with common mode from D9 to D0. Without
       redundancy a change of a few LSB leaves missing codes that no bench saw.
     - medium
     - Fixed. Each mismatch sample's comparator offset is found at the common modes of D9 to D0, and its spread is held to 0.5 LSB at 3 sigma (0.429 LSB with the latch PMOS of FC3). The model takes the offset at each decision's common mode from one fixed-seed mismatch draw, so its SNDR and DNL carry the missing codes that the offset's change would leave.
     - ``comparator_offset`` (row ``comparator_offset_shift``, 30 samples), ``model`` (rows ``sndr``, ``model_dnl``)
   * - R3
     - The code-error and supply-ripple benches simulate the schematic array,
       while their rows ask for the extracted one.
     - medium
     - Fixed. The array is drawn, and ``signoff/bentar.toml`` gives it its layout, so every whole-converter bench, ``budget``, ``model`` and ``agreement`` simulate the array extracted in the same run, and fail without it.
     - ``conversion``, ``supply_ripple``, ``agreement``, ``signoff/cdac_array.toml``
   * - R4
     - 10 MHz ripple is locked to the 1 MS/s rate, so two phases can miss the
       worst code shift.
     - low
     - Fixed. The ripple bench steps the phase through 0, 45, 90 and 135 degrees
       against the sampling edge, for each input.
     - ``supply_ripple``

4 Review of the first cut
=========================

The first cut's netlists and waveforms were read at tt, ss_cold and in quiet
mode, and the plan for the drawn array was recomputed from its figures. The
table below gives each finding with what was done and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Resolution
     - Covered by
   * - FC1
     - When the comparator's tail turns on, a bottom plate held through the
       weaker driver device rises further, so the kick on the top plates
       depends on the code.
     - medium
     - Fixed. Every driver pulls up as hard as it pulls down (191 ohm both
       ways on b8 at tt). A bench loads the comparator with both arrays and
       their drivers and counts wrong decisions at 0.6 V and 0.02 V.
     - ``kickback`` (row ``kickback_wrong_decisions``, kick printed beside it)
   * - FC2
     - Below about 0.75 V the pfet carries no channel charge, so the hold
       step is flat over part of the range and leaves 0.43 LSB after a line
       fit at ss_cold.
     - medium
     - Fixed. The switch is now a bootstrapped nfet in a p-well that follows
       the input, so its channel charge does not depend on the input. The
       error after a line fit is 0.0042 LSB at ss_cold and at most 0.011 LSB
       at every corner and crossing.
     - ``switch`` (row ``switch_injection``, every corner), ``conversion``
       (row ``code_error``)
   * - FC3
     - A mismatch of the latch PMOS moves the offset between D9 and D0,
       because the gain ahead of the latch falls with the common mode.
     - medium
     - Fixed. Latch PMOS at 32/0.5, and every comparator bench reaches
       0.02 V, the lowest common mode of a conversion.
     - ``comparator_offset`` (row ``comparator_offset_shift``, 30 samples),
       ``comparator``, ``comparator_noise``
   * - FC4
     - In quiet mode at ff, 105 °C and 1.62 V the switch droops 1.53 LSB,
       from pfet leakage with its gate close to its source in hold.
     - medium
     - Fixed. The quiet conversion at ff_hot runs at 1.62 V and 1.98 V, and
       the bootstrapped switch, which has no pfet, droops 0.19 LSB over a
       10 us hold at ff, 105 °C and 1.62 V (1.53 LSB before, over 5 us).
     - ``quiet`` (row ``quiet_code_error_hot`` at both supplies), ``switch``
       at the crossings (design notes, section 5)
   * - FC5
     - The switch's well junctions are ideal capacitors, two junction
       perimeters are off, the comparator outputs drive no kit cell before
       the bridge, and no bench runs AVDD and DVDD apart.
     - low
     - Partly fixed. Each comparator output drives a kit buffer, the decks
       read a ``dvdd`` parameter that the crossing runs set apart from AVDD,
       and every junction of the new switch follows one rule for area and
       perimeter. The kit's well diodes stop the transient in the kit
       library that the sign-off loads (series resistance near 1e-11 ohm),
       so the switch keeps fixed capacitors, held to the diodes' span by a
       bench of their own.
     - every whole-converter bench, ``make crossings``, ``well_diodes`` (row
       ``switch_well_caps``), open item ``switch_well_diodes``
   * - PR1
     - The agreement row compares raw codes, and the extracted array alone
       gives a gain 3.4 % below the transistors', 17 LSB at +1.0122 V.
     - high
     - Fixed. The model takes its sampling gain, pedestal and b8 step from a
       short run of the analog core at the corner, and the extracted C_k set
       only the ratios between bits. The largest code difference is 1 LSB at
       each corner.
     - ``agreement`` (row ``model_agreement``, every corner)
   * - PR2
     - A fault reruns binding rows only, and a corner run loads no mismatch,
       so the model's comparator offset would be about zero and a comparator
       fault would move SNDR by 0.3 dB.
     - high
     - Fixed. The model bench runs the offset search with the kit's mismatch
       models switched on and a fixed seed. The bootstrapped switch has no
       pfet, so the fault aimed at ``sndr`` is a bootstrap capacitor drawn
       6 um x 6 um in place of 14 um x 14 um, whose resistance then rises
       with the input (55.98 dB at tt, 7.6 dB at ss_cold).
     - ``model`` (row ``sndr``), fault ``switch_small_bootstrap_cap``
   * - PR3
     - The first cut's unit leaves about 10 aF of margin on a small bit, and
       the switch's time-constant row uses a fixed 3.3 pF.
     - high
     - The array is drawn with guarded met1 tracks under avss met2, and the
       budget refuses an array whose C_k^TB is not in proportion to its
       units. The extracted C_k^TB is 388.4 to 388.6 aF a unit, and the
       budget keeps the 1.55 um unit. The switch bench measures the plate
       capacitance at the corner (4.04 pF at ss_cold) and multiplies the
       switch's resistance by it.
     - ``budget`` (row ``sizing_budget``), ``bit_weights`` (row
       ``bit_weight_error``), ``switch`` (row ``switch_tau_spread``)
   * - PR4
     - The quiet-mode clock has no lower bound, though droop grows with the
       hold time.
     - medium
     - Fixed. The datasheet allows quiet mode from 1 MHz to 2 MHz, and the
       quiet droop row holds for ten decisions at 1 MHz (10 us).
     - ``switch`` (row ``switch_droop_quiet``)

5 Review of the signed-off converter and the plan for two builds
=================================================================

The netlists and waveforms of the converter as signed off with the
bootstrapped switch were read, the plan for the two switch builds, start-up
and calibration was read before it was fixed, and the project was tried
from its README alone. The table below gives the findings on the switch, its
two builds and the model's view of the hold step, with what was done and
what covers each. The figures are from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Resolution
     - Covered by
   * - SW1
     - The converter signed off by ``signoff/bentar.toml`` sampled through a
       bootstrapped nfet, where the specification names CMOS
       transmission-gate switches and the bootstrapped switch as later work.
     - high
     - Fixed. ``spice/sample_switch.spice`` is the transmission gate, which
       ``signoff/bentar.toml`` judges on every locked row and every row of
       the project's own, and the bootstrapped switch is a second build in
       ``spice/sample_switch_bootstrapped.spice`` with its own
       configuration.
     - ``signoff/bentar.toml`` and ``signoff/bentar_bootstrapped.toml``, both
       whole in CI
   * - SW2
     - The bootstrapped switch put 2.62 V across its devices at ff_hot
       (2.33 V at tt), from long inverters that dump their channel charge and
       from a pull-down that started before the boost was released.
     - high
     - Partly fixed. The phase chain takes its delay from MIM loads on
       minimum inverters, the bottom plate is released after the gate is
       up, and the gate's pull-down waits until a kick capacitor has turned
       the joining pfet off. The worst reading is now 2.0053 V at ff_hot
       (1.840 V at tt, 1.825 V at ss_cold, CI run at b7f324b). At ff_hot
       the limit equals the supply, and the kit buffer's own smp reaches
       2.005 V there, so the row stays listed with that floor.
     - ``switch_voltages`` (row ``switch_device_voltage``) in both
       configurations
   * - SW3
     - Both switches keep their quiet-mode droop on 8 um fingers, where the
       kit's nfet model leaks several times less per um than in narrower
       fingers, a step between model bins.
     - medium
     - Each switch's droop was run with its sampling nfet in two 4 um
       fingers at ff_hot (``make narrow-droop``, design notes), and the
       datasheet states that the quiet-mode droop rests on the wide bin.
     - ``make narrow-droop``, the narrow-finger faults of both
       configurations
   * - SW4
     - Nothing shows start-up: with smp tracking during the ramp a junction
       of the bootstrap forward-biases, and no bench fixes the order of
       AVDD and DVDD.
     - medium
     - Fixed. The ``startup`` bench ramps the supplies from 0 V with reset
       held, DVDD first, and converts three times. It reads the junctions
       of the switch from its netlist. In the CI run at b7f324b the first
       code equals the third in both configurations, with at most 0.162 V
       of forward bias on the gate and 0.173 V on the bootstrapped switch.
     - ``startup`` at tt in both configurations (rows ``startup_*``),
       ``make startup-orders``
   * - SW5
     - The boosted nodes g, y, x and z carried no wire load.
     - low
     - Fixed. Both switches carry estimated wire loads on their gate, well
       and boosted nodes.
     - ``switch_voltages``, ``switch`` (row ``switch_tau_spread``)
   * - SW6
     - The model took the held value as a straight line of the input, so it
       read 60.3 dB SNDR at ss_cold with the first cut's gate, whose
       transistors gave 56.8 dB.
     - high
     - Fixed. The model takes each side's held value against input at 13
       levels and the sampling instant's delay against input, rising and
       falling, from a run of the core. A row compares its held values with
       the transistors' for a 492 kHz sine at sixteen phases. With the first
       cut's gate the model now reads 56.5 dB at ss_cold. With the gate of
       the design notes' section 4.5 it reads 57.95 dB at ss_cold, and its
       held values are within 0.033 LSB of the transistors' (CI run at
       b7f324b).
     - ``agreement`` (row ``model_held_values``), ``model`` (row ``sndr``),
       ``make sine-record``
   * - CR4
     - Moving ``signoff/bentar.toml`` to the transmission gate alone would
       miss rows that the bootstrapped switch met, leave its two faults on a
       netlist that no row simulates, and running every locked row for both
       builds would cost about 230 CPU-minutes.
     - high
     - Partly fixed. The bootstrapped configuration holds the rows that the
       switch changes, with its two faults, and the rest of the locked rows
       run for it by ``make signoff-bootstrapped`` outside CI. The CI run at
       b7f324b still took 253 CPU-minutes, over 180, and is listed as open
       (``ci_cpu_time``).
     - ``.ci/run`` (both configurations), the README's CPU table
   * - CR7
     - ``switch_injection`` and ``switch_droop_quiet`` were met by the
       bootstrapped switch in ``signoff/bentar.toml`` and would be missed by
       the transmission gate there.
     - high
     - The rows keep their limits on the gate. The droop row is met
       (0.154 LSB at ff_hot, one 8 um nfet finger). The injection row had
       three recorded attempts (design notes, section 4.5), the best of which
       reads 0.283 LSB at ss_cold and 0.326 LSB at ff_hot, and stays listed.
       The bootstrapped switch meets both in its own configuration.
     - ``switch`` in both configurations, ``signoff/pending``
   * - CR8
     - A small bootstrap capacitor fails ``sndr``, which the bootstrapped
       configuration would not hold, and ``sndr``, ``sizing_budget`` and
       ``power_fast`` would leave CI for that build.
     - medium
     - Fixed. The bootstrapped configuration runs ``budget``, ``model`` and
       ``power_fast``, and its small-capacitor fault is aimed at ``sndr``.
     - fault ``switch_small_bootstrap_cap``, rows ``sndr``,
       ``sizing_budget``, ``power_fast`` of ``signoff/bentar_bootstrapped.toml``
   * - DS1
     - README and datasheet described the bootstrapped switch and its figures
       after the gate shipped.
     - medium
     - Fixed. Both give the gate's figures from the CI run at b7f324b,
       unmet rows included.
     - README, datasheet
