#!/usr/bin/env python3
# ======================================================================
# make_figures.py  Datasheet plots from a sign-off run's outputs
# ======================================================================
"""Write the model's spectrum, its INL and DNL, and the budget sweep.

    python3 doc/figures/make_figures.py --run "CI run at 1a2b3c4" [--signoff build/signoff/bentar-transmission_gate]

The spectrum and linearity come from the model bench's corner with the
lowest SNDR, and the sweep from the budget bench's corner with the largest
budget. Each plot names the run given by --run.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bentar import figures, linearity, spectrum  # noqa: E402

FOLDER = Path(__file__).resolve().parent
SIZE   = (6.4, 3.4)
DPI    = 100


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def corner_figures(signoff, bench, name):
    """{corner: value of name} from each corner's command.log of a command bench."""
    found = {}
    for log in sorted((signoff / "spec" / bench).glob("*/command.log")):
        values = figures.last_values(log.read_text(errors="replace"))
        if name not in values:
            raise figures.BadInput(f"{log} has no {name}")
        found[log.parent.name] = values[name]
    if not found:
        raise figures.BadInput(f"no run of {bench} under {signoff}")
    return found


def note(axes, run, corner):
    axes.text(1.0, -0.22, f"{run}, {corner}", transform=axes.transAxes, ha="right", fontsize=7, color="0.4")


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

def spectrum_plot(folder, corner, run):
    codes = spectrum.read_codes(folder / "sine_fast.codes")
    result = spectrum.analyse(codes)
    frequency = np.arange(len(result.power_dbfs)) / len(codes)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], result.power_dbfs[1:], linewidth=0.6)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"Model spectrum near Nyquist, fast mode: SNDR {result.sndr_db:.1f} dB, "
                   f"SFDR {result.sfdr_db:.1f} dB", fontsize=9)
    note(axes, run, corner)
    figure.tight_layout()
    figure.savefig(FOLDER / "model_spectrum.png", dpi=DPI)


def linearity_plot(folder, corner, run):
    result = linearity.code_density(spectrum.read_codes(folder / "ramp.codes"))
    codes = np.arange(len(result.dnl))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    upper.plot(codes, result.dnl, linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Model code density, fast mode: DNL {abs(result.dnl_lsb):.2f} LSB, "
                    f"INL {abs(result.inl_lsb):.2f} LSB", fontsize=9)
    lower.plot(codes, result.inl, linewidth=0.5)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    note(lower, run, corner)
    figure.tight_layout()
    figure.savefig(FOLDER / "model_linearity.png", dpi=DPI)


def budget_plot(folder, corner, run, limit=0.5):
    with open(folder / "sweep.csv") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise figures.BadInput(f"{folder / 'sweep.csv'} is empty")
    side = np.array([float(row["side_um"]) for row in rows])
    figure, axes = plt.subplots(figsize=SIZE)
    for key, label in (("total_lsb", "total"), ("thermal_lsb", "thermal, 3 sigma"),
                       ("comparator_lsb", "comparator, 3 sigma"), ("mismatch_lsb", "INL or DNL, mismatch")):
        axes.plot(side, [float(row[key]) for row in rows], label=label, linewidth=1.2 if key == "total_lsb" else 0.8)
    axes.axhline(limit, color="0.3", linestyle="--", linewidth=0.8)
    axes.set_xlabel("unit side (um)")
    axes.set_ylabel("LSB")
    axes.set_title("Unit-capacitor budget against unit side, extracted parasitics", fontsize=9)
    axes.legend(fontsize=7)
    note(axes, run, corner)
    figure.tight_layout()
    figure.savefig(FOLDER / "budget_sweep.png", dpi=DPI)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run named on each plot")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/bentar-transmission_gate"))
    arguments = parser.parse_args()

    sndr = corner_figures(arguments.signoff, "model", "sndr_db")
    worst = min(sndr, key=sndr.get)
    spectrum_plot(arguments.signoff / "spec" / "model" / worst, worst, arguments.run)
    linearity_plot(arguments.signoff / "spec" / "model" / worst, worst, arguments.run)

    budgets = corner_figures(arguments.signoff, "budget", "budget_lsb")
    largest = max(budgets, key=budgets.get)
    budget_plot(arguments.signoff / "spec" / "budget" / largest, largest, arguments.run)
    print(f"spectrum and linearity from {worst}, budget from {largest}")


if __name__ == "__main__":
    try:
        main()
    except (figures.BadInput, OSError) as error:
        print(f"make_figures: {error}", file=sys.stderr)
        sys.exit(1)
