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
from capacitor mismatch and parasitics stay within 0.5 LSB.

## Results

RESULTS_TABLE

## Use

| Command | Does |
|---|---|
| `make` | builds the co-simulated logic (`build/cosim/sar_cosim.so`) and the array netlist |
| `make convert` | runs the fast-mode conversion at the typical corner and prints the eight codes |
| `make test` | the CI run: pytest, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what the build needs and calls `make test`.

## Required tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Python 3
with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the build machine. `signoff run` judges every
row of `signoff/bentar.toml` at every corner, and its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items, `signoff/pending`, which CI
prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, the analog core and the converter top |
| `rtl/` | conversion logic and its d_cosim wrapper |
| `benches/` | ngspice testbenches |
| `bentar/` | Python: unit-capacitor budget, bench figures |
| `signoff/` | sign-off configuration, locked limits, open items |
| `tests/` | pytest tests and their cases |
| `doc/` | design review and design notes |
