# Bentar

Bentar is a 10-bit differential SAR ADC hard IP for the SKY130 process. It
digitises a differential input around a 0.6 V common mode, with a nominal
full scale of ±1.2 V set by a 1.2 V reference that also supplies the array's
drivers. The top plates' parasitics narrow the range that converts to about
±1.10 to ±1.14 V (datasheet, section 3.1). A mode pin
selects fast mode (1 MS/s from a 16 MHz clock) or quiet mode (125 kS/s from
2 MHz, or down to 62.5 kS/s from 1 MHz, with a larger comparator load for
lower noise). The supply range is
1.62 to 1.98 V over -40 to 105 °C.

Each input is sampled on the top plates of a binary-weighted MIM array
through a CMOS transmission gate, an nfet and a low-threshold pfet whose
wells follow the input while tracking. Its hold step depends on the input.
A second build samples through a bootstrapped nfet instead
(`spice/sample_switch_bootstrapped.spice`, judged by
`signoff/bentar_bootstrapped.toml`). The arrays then switch monotonically, one
bit capacitor of the higher side falling from VREF to ground after each
decision. A PMOS-input StrongARM latch compares the two top plates. The
conversion logic is SystemVerilog, co-simulated in ngspice through d_cosim
and Verilator.

```
 VINP ─[sample_switch]─┬─ TOPP ─────────────┐
                       │ cdac_array (P)     │      ┌──────────────┐
        cdac_drivers ──┘ BP[8:0]            ├─INP─►│  comparator  ├─ CMPP/CMPN ─┐
                                            ├─INN─►│ (StrongARM,  │             │
 VINN ─[sample_switch]─┬─ TOPN ─────────────┘      │  quiet load) │             │
        cdac_drivers ──┘ BN[8:0]                   └──────▲───────┘             │
                ▲ DP[8:0], DN[8:0]     SMP, CMP_CLK, QUIET │                     │
                └──────────────────────── sar_logic ◄──────┴─────────────────────┘
                                  CLK, RST_N, MODE ─►        ─► DATA[9:0], VALID
```

The unit capacitor is sized by `bentar/budget.py`, which finds the smallest
unit for which 3σ sampled thermal noise (every sampling and bottom-plate
switch through its divider), 3σ comparator noise and the worst INL or DNL
from capacitor mismatch and parasitics stay within 0.5 LSB. One side's array
is drawn common-centroid with a ring of dummies by `layout/cdac_array.py`,
and both sides of every whole-converter bench simulate the array extracted
from that layout. The budget reads its parasitics from the same extraction.

## Results

The table below gives every row of `signoff/bentar.toml`, which judges the
transmission gate, and of `signoff/cdac_array.toml`, with its worst figure
over the corners that the row names. Every figure comes from the CI run of
`.ci/run` on a fresh clone at commit b7f324b (`signoff run
signoff/bentar.toml` and `signoff run signoff/cdac_array.toml`), and the Run
column names the bench. In the Source column, "extracted array" means every
block as transistors from its schematic, with the array extracted from its
drawn layout on both sides and the logic co-simulated. "Schematic" means a
block bench that does not include the array. "Model" means the real-number
model (`model/bentar_model.sv`) or the sizing budget, with parameters from
block simulations at the corner on the extracted array.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| code_error | ≤ 1 LSB | 0.68 LSB | ss_cold (tt 0.33, ff_hot 0.545) | extracted array | `conversion` |
| code_error_tt | ≤ 1 LSB | 0.33 LSB | tt | extracted array | `conversion` |
| quiet_code_error | ≤ 1 LSB | 0.33 LSB | tt | extracted array | `quiet` |
| quiet_code_error_hot | ≤ 1 LSB | 0.545 LSB | ff_hot at 1.98 V (0.531 at 1.62 V) | extracted array | `quiet` |
| offset | ±12 LSB, 3σ | -3.31 LSB | tt, 30 samples (mean + 3σ 2.69) | extracted array | `offset` |
| supply_ripple | ≤ 1 LSB | 0 LSB | every corner, four phases | extracted array | `supply_ripple` |
| sizing_budget | ≤ 0.5 LSB | 0.485 LSB | ff_hot (tt 0.376, ss_cold 0.297) | model, extracted parasitics | `budget` |
| power_fast | ≤ 50 µW | 31.3 µW | tt | extracted array | `conversion` |
| power_quiet | ≤ 8 µW | 5.22 µW | tt | extracted array | `quiet` |
| comparator_noise_quiet (stretch) | ≤ 0.3 LSB | 0.050 LSB rms | ff_hot | schematic, .noise estimate | `comparator_noise` |
| comparator_noise_fast | ≤ 0.067 LSB | 0.0647 LSB rms | ff_hot | schematic, .noise estimate | `comparator_noise` |
| comparator_resolve_fast | ≤ 15 ns | 11.2 ns | ss_cold | schematic | `comparator` |
| comparator_resolve_quiet | ≤ 200 ns | 18.4 ns | ss_cold | schematic | `comparator` |
| comparator_wrong_decisions | 0 | 0 | every corner | schematic | `comparator` |
| comparator_offset_shift | ≤ 0.5 LSB, 3σ | 0.429 LSB | tt, 30 samples | schematic | `comparator_offset` |
| kickback_wrong_decisions | 0 | 0 (kick 0.041 LSB at ff_hot) | every corner | extracted array | `kickback` |
| switch_tau_spread | ≤ 1 ns | 0.964 ns (on 4.06 pF) | ss_cold (tt 0.159, ff_hot 0.024) | extracted array | `switch` |
| switch_injection | ≤ 0.25 LSB | **0.326 LSB, not met** | ff_hot (ss_cold 0.283, tt 0.222) | extracted array | `switch` |
| switch_well_caps | 0 | 0 | tt | kit diode models | `well_diodes` |
| switch_droop_fast | ≤ 0.25 LSB | 0.0094 LSB | ff_hot | extracted array | `switch` |
| switch_droop_quiet | ≤ 0.25 LSB | 0.154 LSB (10 us hold, 1 MHz clock) | ff_hot | extracted array | `switch` |
| switch_device_voltage | ≤ 1.98 V | **2.039 V, not met** | ff_hot (tt 1.872, ss_cold 1.720) | extracted array | `switch_voltages` |
| drivers_settle | ≤ 25 ns | 4.7 ns | ss_cold | extracted array | `drivers` |
| cdac_array DRC, LVS, extraction | clean, match | clean, match | | drawn array | `signoff run signoff/cdac_array.toml` |
| bit_weight_error | ≤ 0.05 LSB | 0.0021 LSB | ff_hot | extracted array | `bit_weights` |
| sndr | ≥ 56 dB | 57.95 dB | ss_cold (tt 59.16, ff_hot 58.24) | model | `model` |
| model_dnl (stretch) | ≤ 0.3 LSB | 0.197 LSB | ff_hot (tt 0.134, ss_cold 0.094) | model | `model` |
| model_agreement | ≤ 1 LSB | 1 LSB | every corner | model against extracted array | `agreement` |
| model_held_values | ≤ 0.25 LSB | 0.033 LSB | ss_cold (tt 0.020, ff_hot 0.014) | model against extracted array | `agreement` |
| startup_first_code | ≤ 1 LSB | 0 LSB | tt, DVDD first | extracted array | `startup` |
| startup_code_error | ≤ 16 LSB | 7 LSB | tt, DVDD first | extracted array | `startup` |
| startup_junction_bias | ≤ 0.3 V | 0.162 V | tt, DVDD first | extracted array | `startup` |
| logic_bench | 0 | 0 (3045 codes) | no corner | logic with the model, Icarus | `logic` |
| logic_reset | 0 | 0 | no corner | logic alone, Icarus | `logic` |
| flow_violations | 0 | 0 | slow and fast Liberty | OpenROAD flow | `flow` |
| flow_setup_slack | ≥ 0 ns | 2.66 ns | slow and fast Liberty, 5 % derate | OpenROAD flow | `flow` |
| flow_hold_slack | ≥ 0 ns | 0.104 ns | slow and fast Liberty, 5 % derate | OpenROAD flow | `flow` |

Two rows are not met with the transmission gate. The injection left after a
line fit (`switch_injection`) is 0.326 LSB at ff_hot and 0.283 LSB at
ss_cold, because the gate's pfet, wide enough for the time-constant spread
at ss_cold, lands its channel charge on the plate where it conducts alone.
The voltage across the switch's transistors (`switch_device_voltage`) is
2.039 V at ff_hot, where the limit equals the supply and the kit buffer's
own SMP reaches 1.998 V. The attempts made on both are recorded in the
design notes (section 4.5), and both rows stand in `signoff/pending` with
their figures. Every other unmet item, and every part of the specification
not built yet, stands there too with its reason. The switch's well
junctions are fixed capacitors, because the kit library that `signoff`
loads cannot simulate the kit's well diodes in a transient. That item is
listed with a `tool:` reason, and the `well_diodes` bench holds the
capacitors to the diodes' span.

Each block's shortest bench was also run with the gate at the crossing
corners outside CI (`make crossings`, design notes, section 5). The gate
misses `switch_injection` in six of the seven cases (0.277 to 0.530 LSB),
and at ff, 105 °C and 1.62 V its held plates droop 3.11 LSB over the 10 us
quiet-mode hold (item `gate_droop_low_supply` in `signoff/pending`). The
other rows that those benches judge held in every case.

The second build, `signoff/bentar_bootstrapped.toml`, judges the rows that
the sampling switch changes on the bootstrapped nfet. The table below gives
its figures from the same CI run.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| switch_tau_spread | ≤ 1 ns | 0.066 ns | ss_cold | extracted array | `switch` |
| switch_injection | ≤ 0.25 LSB | 0.016 LSB | ff_hot (tt 0.012, ss_cold 0.0063) | extracted array | `switch` |
| switch_droop_fast | ≤ 0.25 LSB | 0.010 LSB | ff_hot | extracted array | `switch` |
| switch_droop_quiet | ≤ 0.25 LSB | 0.166 LSB (10 us hold, 1 MHz clock) | ff_hot | extracted array | `switch` |
| switch_device_voltage | ≤ 1.98 V | **2.0053 V, not met** | ff_hot (tt 1.840, ss_cold 1.825) | extracted array | `switch_voltages` |
| switch_well_caps | 0 | 0 | tt | kit diode models | `well_diodes` |
| code_error | ≤ 1 LSB | 0.54 LSB | tt (0.42 to 0.54 over the corners) | extracted array | `conversion` |
| power_fast | ≤ 50 µW | 33.9 µW | tt | extracted array | `conversion` |
| quiet_code_error_hot | ≤ 1 LSB | 0.60 LSB | ff_hot at 1.62 V (0.44 at 1.98 V) | extracted array | `quiet` |
| sizing_budget | ≤ 0.5 LSB | 0.483 LSB | ff_hot | model, extracted parasitics | `budget` |
| sndr | ≥ 56 dB | 60.52 dB | ff_hot (tt 60.70, ss_cold 60.80) | model | `model` |
| startup_first_code | ≤ 1 LSB | 0 LSB | tt, DVDD first | extracted array | `startup` |
| startup_code_error | ≤ 16 LSB | 5 LSB | tt, DVDD first | extracted array | `startup` |
| startup_junction_bias | ≤ 0.3 V | 0.173 V | tt, DVDD first | extracted array | `startup` |

Its switch puts up to 2.0053 V across some of its transistors for a
fraction of a nanosecond at ff_hot (design notes, section 4.4), and that
row stands in `signoff/pending`. The locked rows that this configuration
leaves out run on the bootstrapped switch by `make signoff-bootstrapped`,
outside CI.

The drawn array covers 7322 µm² (`cdac_array.area_um2`, about 128 by
57 µm), and the datasheet gives the area of every part, the logic's from
the flow and the undrawn blocks' as an estimate from their devices.

The unit capacitor is a 1.55 µm square of `sky130_fd_pr__cap_mim_m3_1`
(5.8 fF at tt, 4.6 fF at ff_hot), one drawable step above the smallest
square within the budget at ff_hot, the worst corner (1.50 µm, 0.494 LSB,
`budget` in the same run).

## Planted faults

The table below lists the faults planted in a copy of the project by
`signoff run`, each of which must turn a passing row into a failing one, and
the configuration that plants it.

| Fault | Patch | Configuration | Row that must fail |
|---|---|---|---|
| gate nfet drawn as two 4 um fingers | `tests/faults/gate_narrow_fingers.patch` | `signoff/bentar.toml` | switch_droop_quiet |
| gate pfet drawn 3.5 um long for 0.35 um | `tests/faults/gate_long_pfet.patch` | `signoff/bentar.toml` | sndr (the model reads the hold step and the switch's resistance) |
| each decision stored one bit low | `tests/faults/logic_decision_one_bit_off.patch` | `signoff/bentar.toml` | logic_bench |
| one unit of b3 placed as b2 in the array script | `tests/faults/array_unit_on_wrong_bit.patch` | `signoff/cdac_array.toml` | LVS |
| bootstrapped nfet drawn as two 4 um fingers | `tests/faults/switch_narrow_fingers.patch` | `signoff/bentar_bootstrapped.toml` | switch_droop_quiet |
| bootstrap capacitor drawn 5 um x 5 um for 14 um x 14 um | `tests/faults/switch_small_bootstrap_cap.patch` | `signoff/bentar_bootstrapped.toml` | sndr |

In the CI run at b7f324b the faults were caught with 2.55 LSB of quiet
droop (gate_narrow_fingers), 40.65 dB SNDR at ss_cold (gate_long_pfet),
3038 logic bench failures, an LVS mismatch on b2 and b3, 2.72 LSB of quiet
droop (switch_narrow_fingers) and 41.51 dB SNDR at ss_cold
(switch_small_bootstrap_cap).

## CPU time

Every ngspice run uses one thread. Each whole CI run (`.ci/run` on a fresh
clone with an empty HOME, every configuration in `signoff/` with its planted
faults) is given below, from `/usr/bin/time -v` around it on an 8-core
machine.

| Run | Wall time | CPU time (user) | Verdicts |
|---|---|---|---|
| `.ci/run` at commit 5a8372f | 584 s (9 min 44 s) | 4157 s (69 CPU-minutes) | SIGNOFF OPEN (bentar), SIGNOFF PASS (cdac_array) |
| `.ci/run` at commit 297913a | 959 s (15 min 59 s) | 6893 s (115 CPU-minutes) | SIGNOFF OPEN (bentar), SIGNOFF PASS (cdac_array) |
| `.ci/run` at commit 3d19b13 | 1016 s (16 min 56 s) | 7235 s (121 CPU-minutes) | SIGNOFF OPEN (bentar), SIGNOFF PASS (cdac_array) |
| `.ci/run` at commit b58c962 | 961 s (16 min 1 s) | 6798 s (113 CPU-minutes) | SIGNOFF OPEN (bentar), SIGNOFF PASS (cdac_array) |
| `.ci/run` at commit a97c1da | 1120 s (18 min 40 s) | 7194 s (120 CPU-minutes) | SIGNOFF OPEN (bentar), SIGNOFF PASS (cdac_array) |
| `.ci/run` at commit 5aa7364 | 1016 s (16 min 56 s) | 6587 s (110 CPU-minutes) | SIGNOFF OPEN (bentar), SIGNOFF PASS (cdac_array) |
| `.ci/run` at commit b7f324b | 2495 s (41 min 35 s) | 15191 s (253 CPU-minutes) | SIGNOFF OPEN (bentar-transmission_gate), SIGNOFF OPEN (bentar_bootstrapped), SIGNOFF PASS (cdac_array) |
| `.ci/run` at commit bef0056, `../shared` beside it | 2656 s (44 min 16 s) | 16087 s (268 CPU-minutes) | SIGNOFF OPEN (bentar-transmission_gate), SIGNOFF OPEN (bentar_bootstrapped), SIGNOFF PASS (cdac_array), lock passed in each |

The run at b7f324b gave the figures of the results tables. It adds the
second configuration (`signoff/bentar_bootstrapped.toml`), the `startup`
bench and the model's held-value runs to those before it. Its sign-off
steps took 1476 s (rows) and 297 s (faults) for `signoff/bentar.toml`,
526 s and 156 s for `signoff/bentar_bootstrapped.toml`, and 15 s for
`signoff/cdac_array.toml`, as `signoff run` printed them. The run at
bef0056 follows a change to documents, a comment and the plot script's
default folder only, and gave the same figures in every configuration, with
the lock compared against `../shared/lock`. The time of each bench was not
measured apart. At 253 and 268 CPU-minutes both runs are
over the 180 CPU-minutes that keep a 2-core machine within CI's 120 minutes
(about 127 and 134 minutes there), and their 42 and 44 minutes of wall time
on 8 cores are over the 30 minutes aimed at. The two runs differ in time
only, and the difference was not traced. The runs up to 5aa7364 stayed under 180 CPU-minutes.
The run at 5aa7364 follows a change to the command benches' Python helpers
only and gave the same spec table as a97c1da, row for row. The runs at
297913a, 3d19b13 and b58c962 differ only in netlist comments, documents,
the list of open items, the regenerated fault patch and two lines of the
budget script's printing, and gave the same figures as each other. The
differences in their times were not traced.

## Use

| Command | Does |
|---|---|
| `make` | builds the co-simulated logic (`build/cosim/sar_cosim.so`) and the array netlist |
| `make convert` | runs the fast-mode conversion at the typical corner and prints the eight codes |
| `make layout` | draws the array (`build/gds/cdac_array.gds`) with `$PYTHON_EXE`, which has the klayout module |
| `make crossings` | runs each block's shortest bench at the crossing cases of `crossings/cases.txt`, outside CI |
| `make logic` | runs the logic bench around the model and the reset test in Icarus |
| `make flow` | runs the stock OpenROAD flow on the conversion logic (`build/flow`) |
| `make startup-orders` | runs the `startup` bench in both supply orders at the three corners for both builds, outside CI |
| `make sine-record` | converts a coherent 128-point sine on transistors for both builds at ss_cold and tt, outside CI |
| `make narrow-droop` | runs the `switch` bench at ff_hot with each build's sampling nfet in 4 um fingers, outside CI |
| `make signoff-bootstrapped` | runs every locked row of `signoff/bentar.toml` on the bootstrapped switch, outside CI |
| `python3 doc/figures/make_figures.py --run "..."` | draws the datasheet's model and budget plots from a sign-off run's outputs (needs matplotlib) |
| `make test` | the CI run: pytest, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what the build needs and calls `make test`.

## Required tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog 13, Yosys and OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, Python 3 with NumPy and pytest, Magic, netgen and KLayout (with
its Python module in `$PYTHON_EXE`), the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the
sign-off command installed on the build machine. `signoff run` judges every
row of a configuration in `signoff/` at every corner, and its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items, `signoff/pending`, which CI
prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block (the transmission gate in `sample_switch.spice`, the second build's switch in `sample_switch_bootstrapped.spice`), the analog core and the converter top |
| `layout/` | the array's layout script and its plot |
| `crossings/` | the crossing corners and cases, outside CI |
| `records/` | the transistor sine record and its configuration, outside CI |
| `rtl/` | conversion logic and its d_cosim wrapper |
| `benches/` | ngspice testbenches |
| `bentar/` | Python: unit-capacitor budget, model and agreement benches, SNDR and code density, bench figures |
| `model/` | real-number SystemVerilog model of the analog core and its run harness |
| `tb/` | logic bench around the model and the reset test, Icarus |
| `flow/` | OpenROAD flow settings, constraints and script for the conversion logic |
| `signoff/` | sign-off configurations of both builds and the array, locked limits, open items |
| `tests/` | pytest tests and their cases |
| `doc/` | datasheet, design review and design notes |
