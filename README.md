# Bentar

Bentar is a 10-bit differential SAR ADC hard IP for the SKY130 process. It
digitises a differential input of up to ±1.2 V around a 0.6 V common mode,
set by a 1.2 V reference that also supplies the array's drivers. A mode pin
selects fast mode (1 MS/s from a 16 MHz clock) or quiet mode (125 kS/s from
2 MHz, with a larger comparator load for lower noise). The supply range is
1.62 to 1.98 V over -40 to 105 °C.

Each input is sampled on the top plates of a binary-weighted MIM array
through a CMOS transmission gate. The arrays then switch monotonically, one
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

The table below gives every row of `signoff/bentar.toml` with its worst
figure over the corners that the row names. Each figure comes from the
bench named in the Run column, run by `signoff sim signoff/bentar.toml BENCH`
at the corners given, on the schematic netlists (every block as transistors,
the array with estimated wire loads) with the logic co-simulated. The CI run
of `signoff run signoff/bentar.toml` repeats every one of them.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| code_error | ≤ 1 LSB | 0.74 LSB | ff_hot (tt 0.42, ss_cold 0.55) | schematic | `conversion` |
| code_error_tt | ≤ 1 LSB | 0.42 LSB | tt | schematic | `conversion` |
| quiet_code_error | ≤ 1 LSB | 0.60 LSB | tt | schematic | `quiet` |
| quiet_code_error_hot | ≤ 1 LSB | 0.80 LSB | ff_hot | schematic | `quiet` |
| offset | ±12 LSB, 3σ | 5.0 LSB | tt, 30 samples | schematic | `offset` |
| supply_ripple | ≤ 1 LSB | 0 LSB | every corner, four phases | schematic | `supply_ripple` |
| sizing_budget | ≤ 0.5 LSB | 0.489 LSB | ff_hot (tt 0.381, ss_cold 0.301) | model, estimated parasitics | `budget` |
| power_fast | ≤ 50 µW | 25.0 µW | tt | schematic | `conversion` |
| power_quiet | ≤ 8 µW | 4.43 µW | tt | schematic | `quiet` |
| comparator_noise_quiet (stretch) | ≤ 0.3 LSB | 0.049 LSB rms | ff_hot | schematic, .noise estimate | `comparator_noise` |
| comparator_noise_fast | ≤ 0.067 LSB | 0.064 LSB rms | ff_hot | schematic, .noise estimate | `comparator_noise` |
| comparator_resolve_fast | ≤ 15 ns | 10.2 ns | ss_cold | schematic | `comparator` |
| comparator_resolve_quiet | ≤ 200 ns | 17.4 ns | ss_cold | schematic | `comparator` |
| comparator_wrong_decisions | 0 | 0 | every corner | schematic | `comparator` |
| comparator_offset_shift | ≤ 0.5 LSB, 3σ | **1.00 LSB, not met** | tt, 30 samples | schematic | `comparator_offset` |
| switch_tau_spread | ≤ 1 ns | 0.82 ns | ss_cold | schematic | `switch` |
| switch_droop_fast | ≤ 0.25 LSB | 0.027 LSB | ff_hot | schematic | `switch` |
| switch_droop_quiet | ≤ 0.25 LSB | 0.22 LSB | ff_hot | schematic | `switch` |
| drivers_settle | ≤ 25 ns | 5.9 ns | ss_cold | schematic | `drivers` |
| sndr, model_agreement, model_dnl (stretch) | | not built | | model | |
| logic_bench, logic_reset, flow_* | | not built | | logic | |

Every row that is not met, and every part of the specification not built
yet, stands in `signoff/pending` with its reason. The code-error and ripple
rows are met on the schematic array. The specification asks for them on the
array extracted from its layout, which is not drawn yet.

The unit capacitor is a 1.55 µm square of `sky130_fd_pr__cap_mim_m3_1`
(5.8 fF at tt, 4.6 fF at ff_hot), the smallest drawable step within the
budget at ff_hot, the worst corner.

## Planted faults

The table below lists the faults planted in a copy of the project by
`signoff run`, each of which must turn a passing row into a failing one.

| Fault | Patch | Row that must fail |
|---|---|---|
| switch nfet drawn as 4 um fingers | `tests/faults/switch_narrow_fingers.patch` | switch_droop_quiet |
| one unit of b3 placed as b2 in the array script | `tests/faults/array_unit_on_wrong_bit.patch` | LVS of `signoff/cdac_array.toml` |

The faults of the model and the logic come with those parts.

## CPU time

The table below gives the time of each bench, one ngspice thread each, read
from the logs of the `signoff sim` runs above and of the CI run.

| Bench | Each run | Runs in CI | Total |
|---|---|---|---|
| `conversion`, nine fast conversions | 2.9 to 3.2 min | 3 corners | 10 min |
| `quiet`, nine quiet conversions, 2 ns step cap | 3.8 to 4.2 min | 2 corners | 8 min |
| `supply_ripple`, eleven fast conversions | 3.8 to 3.9 min | 3 corners | 12 min |
| `offset`, four fast conversions | 1.7 min | 30 samples | 50 min |
| `comparator_offset`, five binary searches | 0.3 min | 30 samples | 10 min |
| `switch`, `drivers`, `comparator`, `comparator_noise`, `budget` | under 0.5 min | 3 corners | 2 min |

The whole CI run (`.ci/run` on a fresh clone, planted fault included) took
770 s of wall time on 8 cores and ended with SIGNOFF OPEN. Run alone with
`--only faults`, the fault check takes about 21 minutes at `-j 4`, because it
then repeats every row without the fault before it plants it.

## Use

| Command | Does |
|---|---|
| `make` | builds the co-simulated logic (`build/cosim/sar_cosim.so`) and the array netlist |
| `make convert` | runs the fast-mode conversion at the typical corner and prints the eight codes |
| `make layout` | draws the array (`build/gds/cdac_array.gds`) with `$PYTHON_EXE`, which has the klayout module |
| `make crossings` | runs each block's shortest bench at the crossing cases of `crossings/cases.txt`, outside CI |
| `make test` | the CI run: pytest, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what the build needs and calls `make test`.

## Required tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Python 3
with NumPy and pytest, Magic, netgen and KLayout (with its Python module in
`$PYTHON_EXE`), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the build machine. `signoff run` judges every
row of `signoff/bentar.toml` at every corner, and its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items, `signoff/pending`, which CI
prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, the analog core and the converter top |
| `layout/` | the array's layout script and its plot |
| `crossings/` | the crossing corners and cases, outside CI |
| `rtl/` | conversion logic and its d_cosim wrapper |
| `benches/` | ngspice testbenches |
| `bentar/` | Python: unit-capacitor budget, bench figures |
| `signoff/` | sign-off configuration, locked limits, open items |
| `tests/` | pytest tests and their cases |
| `doc/` | datasheet, design review and design notes |
