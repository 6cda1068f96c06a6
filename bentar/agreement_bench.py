# ======================================================================
# agreement_bench.py  Model codes and held values against transistors
# ======================================================================
"""Command bench of the model's agreement with the transistors, run once per corner.

    python3 -m bentar.agreement_bench

The transistor conversion is benches/conversion.sp on the corner's
netlist, extracted array included, and the held values come from
benches/held_values.sp on the core. The model runs at the same corner
with its noise and mismatch off, because the transistors have neither.
"""

import re
import sys
from pathlib import Path

import numpy as np

from bentar import codes, figures, model_bench, spectrum
from bentar.figures import LSB_V, NUMBER, BadInput
from bentar.model_bench import ROOT
from bentar.ngspice import SimulationFailed

INPUTS        = 8
SINE_SETTINGS = ("sine_hz", "amplitude_volt", "common_volt", "sine_degrees",
                 "first_edge_s", "edge_period_s", "track_s", "edges")
SINE_UPDATE_S = 1e-9


# ----------------------------------------------------------------------
# Codes at eight inputs
# ----------------------------------------------------------------------

def transistor_codes(corner):
    log = model_bench.deck_run(corner, "conversion", ROOT / "benches/conversion.sp", "transistor conversion")
    values = codes.read_figures(log)
    return codes.series(values, "input", INPUTS), codes.checked_codes(codes.series(values, "code", INPUTS))


def model_codes(corner, program, parameter_file, inputs):
    levels = corner.directory / "levels.txt"
    levels.write_text("".join(f"{volt:.6f}\n" for volt in inputs))
    path = model_bench.run_model(corner.directory, program, parameter_file, "levels",
                                 stimulus="levels", levels=levels)
    return spectrum.read_codes(path, count=INPUTS, minimum=INPUTS)


# ----------------------------------------------------------------------
# Held values of a sine
# ----------------------------------------------------------------------

def held_settings(log):
    """The sine and hold edges that the held-value deck ran, and its held top plates, one row an edge."""
    values = figures.last_values(log, strict=r"held_[pn]\d+|" + "|".join(SINE_SETTINGS))
    missing = [name for name in SINE_SETTINGS if name not in values]
    if missing:
        raise BadInput(f"the held-value run never printed {', '.join(missing)}")
    settings = {name: values[name] for name in SINE_SETTINGS}
    edges = settings["edges"]
    if edges != round(edges) or edges < 1:
        raise BadInput(f"the held-value run gives {edges} edges")
    settings["edges"] = int(edges)
    names = [f"held_{side}{edge}" for edge in range(settings["edges"]) for side in "pn"]
    missing = [name for name in names if name not in values]
    if missing:
        raise BadInput(f"the held-value run never printed {', '.join(missing)}")
    held = np.array([values[name] for name in names]).reshape(-1, 2)
    return settings, held


def read_held(path, count):
    """Held top plates of the model, a positive and a negative value a line, count lines."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise BadInput(f"cannot read {path}: {error}") from None
    if len(lines) != count:
        raise BadInput(f"{path} holds {len(lines)} held pairs, not {count}")
    for number, words in enumerate(lines, start=1):
        if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise BadInput(f"{path}, line {number}: {' '.join(words)!r} is not a pair of numbers")
    return np.array(lines, dtype=float)


def held_difference(model, transistors):
    """Largest difference of the model's and the transistors' held differential top plates, in LSB."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.ndim != 2 or model.shape[1] != 2 or len(model) == 0:
        raise BadInput(f"held pairs of shapes {model.shape} and {transistors.shape} cannot be compared")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise BadInput("a held value is not finite")
    error = (model[:, 0] - model[:, 1]) - (transistors[:, 0] - transistors[:, 1])
    return float(np.max(np.abs(error))) / LSB_V


def model_held(corner, parameter_file, settings):
    program = model_bench.compile_model(corner.directory, model_bench.HELD_SOURCES, "held")
    path = corner.directory / "held_model.txt"
    model_bench.run_program(corner.directory, program, "held_model", parameter_file, held=path,
                            update_s=f"{SINE_UPDATE_S:.6g}",
                            **{name: f"{value:.12g}" for name, value in settings.items()})
    return read_held(path, settings["edges"])


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main(arguments):
    if arguments:
        raise BadInput("usage: python3 -m bentar.agreement_bench")
    corner = model_bench.corner_from_environment()
    values = model_bench.parameters(corner, noise_and_mismatch=False)
    parameter_file = corner.directory / "model_parameters_ideal.txt"
    model_bench.write_parameters(parameter_file, values, "noise and mismatch off, for the agreement bench")

    settings, transistor_held = held_settings(
        model_bench.deck_run(corner, "held_values", ROOT / "benches/held_values.sp", "transistor held values"))
    held = model_held(corner, parameter_file, settings)

    inputs, transistors = transistor_codes(corner)
    program = model_bench.compile_model(corner.directory)
    model = model_codes(corner, program, parameter_file, inputs)
    difference = np.abs(np.asarray(model, dtype=float) - transistors)

    for index, (volt, made, modelled) in enumerate(zip(inputs, transistors, model), start=1):
        print(f"input{index}_v = {volt:.4f}")
        print(f"transistor_code{index} = {made:.0f}")
        print(f"model_code{index} = {modelled:.0f}")
    for edge, (made, modelled) in enumerate(zip(transistor_held, held)):
        print(f"held_transistor{edge}_v = {made[0] - made[1]:.6f}")
        print(f"held_model{edge}_v = {modelled[0] - modelled[1]:.6f}")
    print(f"code_difference_lsb = {difference.max():.0f}")
    print(f"held_difference_lsb = {held_difference(held, transistor_held):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BadInput, SimulationFailed, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
