# ======================================================================
# agreement_bench.py  Model codes against transistor codes
# ======================================================================
"""Command bench of the model's agreement with the transistors, run once per corner.

    python3 -m bentar.agreement_bench

The transistor conversion is benches/conversion.sp on the corner's
netlist, extracted array included. The model runs at the same corner with
its noise and mismatch off, because the transistors have neither.
"""

import sys

import numpy as np

from bentar import codes, model_bench, spectrum
from bentar.figures import BadInput
from bentar.model_bench import ROOT
from bentar.ngspice import SimulationFailed

INPUTS = 8


def transistor_codes(corner):
    log = model_bench.deck_run(corner, "conversion", ROOT / "benches/conversion.sp", "transistor conversion")
    values = codes.read_figures(log)
    return codes.series(values, "input", INPUTS), codes.checked_codes(codes.series(values, "code", INPUTS))


def model_codes(corner, inputs):
    values = model_bench.parameters(corner, noise_and_mismatch=False)
    parameter_file = corner.directory / "model_parameters_ideal.txt"
    model_bench.write_parameters(parameter_file, values, "noise and mismatch off, for the agreement bench")
    levels = corner.directory / "levels.txt"
    levels.write_text("".join(f"{volt:.6f}\n" for volt in inputs))
    program = model_bench.compile_model(corner.directory)
    path = model_bench.run_model(corner.directory, program, parameter_file, "levels",
                                 stimulus="levels", levels=levels)
    return spectrum.read_codes(path, count=INPUTS, minimum=INPUTS)


def main(arguments):
    if arguments:
        raise BadInput("usage: python3 -m bentar.agreement_bench")
    corner = model_bench.corner_from_environment()
    inputs, transistors = transistor_codes(corner)
    model = model_codes(corner, inputs)
    difference = np.abs(np.asarray(model, dtype=float) - transistors)

    for index, (volt, made, modelled) in enumerate(zip(inputs, transistors, model), start=1):
        print(f"input{index}_v = {volt:.4f}")
        print(f"transistor_code{index} = {made:.0f}")
        print(f"model_code{index} = {modelled:.0f}")
    print(f"code_difference_lsb = {difference.max():.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BadInput, SimulationFailed, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
