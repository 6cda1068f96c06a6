#!/usr/bin/env python3
# ======================================================================
# run_logic.py  Icarus runs of the conversion logic benches
# ======================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_nominal.txt"

# name, sources, plusargs, figure
BENCHES = (
    ("logic_bench",
     ("rtl/sar_logic.sv", "model/bentar_model.sv", "model/converter_model.sv", "tb/logic_bench.sv"),
     (f"+model_parameters={PARAMETERS}",),
     "bench_failures"),
    ("reset_bench",
     ("rtl/sar_logic.sv", "tb/reset_bench.sv"),
     (),
     "reset_unknowns"),
)

class BenchError(Exception):
    pass


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(work, name, sources):
    program = work / f"{name}.vvp"
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(program)] + [str(ROOT / source) for source in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed")
    (work / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed on {name}:\n{result.stderr.strip() or result.stdout.strip()}")
    return program


def run_bench(work, name, program, plusargs):
    command = ["vvp", "-n", str(program)] + list(plusargs)
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("vvp is not installed")
    output = result.stdout + result.stderr
    (work / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", output):
        raise BenchError(f"{name} failed, see {work / (name + '.log')}:\n{output.strip()[-2000:]}")
    return output


def figure(output, name, bench):
    values = re.findall(rf"^{name} = (\d+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{bench} printed {name} {len(values)} times, expected once")
    return int(values[0])


def main(arguments):
    if arguments:
        raise BenchError("usage: python3 tb/run_logic.py")
    work = work_folder()

    figures = []
    for name, sources, plusargs, figure_name in BENCHES:
        program = compile_bench(work, name, sources)
        output = run_bench(work, name, program, plusargs)
        value = figure(output, figure_name, name)

        # Listed failures, then the summary lines
        for line in output.splitlines():
            if line.startswith(("failure:", "unknown:", "codes checked:", "checks made:")):
                print(line)
        figures.append((figure_name, value))

    for figure_name, value in figures:
        print(f"{figure_name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"run_logic: {error}", file=sys.stderr)
        sys.exit(1)
