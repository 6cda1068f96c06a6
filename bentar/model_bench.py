# ======================================================================
# model_bench.py  Real-number model: parameters, SNDR and linearity
# ======================================================================
"""Command bench of the real-number model, run once per corner.

    python3 -m bentar.model_bench

Every parameter of model/bentar_model.sv comes from block simulations at
the corner under test, run here through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and from the extracted array in the latter.
"""

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from bentar import budget, budget_bench, figures, linearity, ngspice, spectrum
from bentar.figures import BadInput, LSB_V
from bentar.ngspice import SimulationFailed

ROOT = ngspice.ROOT

SWITCH_LEVELS_V = tuple(round(0.15 * level, 2) for level in range(9))
HELD_LEVELS_V   = tuple(round(0.1 * level, 2) for level in range(13))
SOURCE_OHM      = 1e3                # each input's source resistance in the benches
DELAY_INPUTS_V  = (1e-3, 1e-4, 2e-5)
DELAY_COMMONS_V = (0.6, 0.02)
MISMATCH_SEED   = 20261224
SINE_DBFS       = -1.0
SINE_SAMPLES    = 4096
SINE_CYCLES     = 2047
RAMP_SAMPLES    = 81920
RAMP_OVERRANGE  = 1.02
MODEL_SOURCES   = ("model/bentar_model.sv", "model/converter_model.sv", "model/model_run.sv", "rtl/sar_logic.sv")
HELD_SOURCES    = ("model/bentar_model.sv", "model/held_run.sv")


@dataclasses.dataclass(frozen=True)
class Corner:
    directory: Path
    header: Path
    netlist: Path
    kelvin: float


def corner_from_environment():
    return Corner(Path(ngspice.environment("SIGNOFF_DIR")),
                  Path(ngspice.environment("SIGNOFF_HEADER")),
                  Path(ngspice.environment("SIGNOFF_NETLIST")),
                  figures.number("SIGNOFF_TEMP", ngspice.environment("SIGNOFF_TEMP")) + 273.15)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def deck_run(corner, name, deck_path, title, extra=""):
    """Run a project deck (after its title) under the corner's header, netlist and kit cells."""
    body = re.sub(r"^\s*\.end\s*$", "", budget_bench.deck_body(deck_path), flags=re.IGNORECASE | re.MULTILINE)
    return run_body(corner, name, title, extra + body + "\n.end\n")


def run_body(corner, name, title, body):
    kit_models = budget_bench.header_kit(budget.read_text(corner.header))[0]
    return budget_bench.run_body(corner.directory, name, title, corner.header, corner.netlist, body, kit_models)


def printed(log, names):
    values = figures.last_values(log, strict="|".join(names))
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationFailed(f"never printed: {', '.join(missing)}")
    return {name: values[name] for name in names}


# ----------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------

def core_held(corner):
    """Held top plates of each side against input, on a still input and on a ramp, and each side's b8 step."""
    return core_values(deck_run(corner, "model_core", ROOT / "benches/model_core.sp", "model core"))


def core_values(log):
    """The figures of a model_core run.

    The levels are HELD_LEVELS_V. The ramps reach every level but the end
    ones at the hold edge. The array alone misses the capacitance that
    the held switch and the comparator add to each plate, so the step is
    taken from the core."""
    levels = range(len(HELD_LEVELS_V))
    inner = levels[1:-1]
    names = ([f"held_{side}{level}" for side in "pn" for level in levels]
             + [f"ramp_{side}{level}" for side in "pn" for level in inner]
             + ["ramp_slope_p", "ramp_slope_n", "step_p8", "step_n8"])
    values = printed(log, names)
    result = {"step_p8": budget.positive("b8 step, positive side", values["step_p8"]),
              "step_n8": budget.positive("b8 step, negative side", values["step_n8"])}
    for side, name in (("p", "positive"), ("n", "negative")):
        held = np.array([values[f"held_{side}{level}"] for level in levels])
        if np.any(np.diff(held) <= 0):
            raise SimulationFailed(f"the {name} side's held top plate does not rise with its input: {held}")
        result[f"held_{side}"] = held
        result[f"ramp_{side}"] = np.array([values[f"ramp_{side}{level}"] for level in inner])
        result[f"slope_{side}"] = values[f"ramp_slope_{side}"]
    return result


def sample_delays(levels, held, ramp_held, slope, taus):
    """Delay of each level's sampling instant past the hold edge, beyond the model's tracking lag tau.

    levels and held give a side's held value on a still input. ramp_held
    holds the held values on a ramp of slope V/s that reaches each inner
    level at the hold edge, and taus the model's time constant at every
    level. The input that a ramp's held value stands for, read back
    through the still curve, lies behind the edge by the side's lag. The
    end levels take the delay of their neighbours."""
    levels, held, ramp_held, taus = (np.asarray(array, dtype=float) for array in (levels, held, ramp_held, taus))
    if len(levels) < 3 or held.shape != levels.shape or taus.shape != levels.shape or len(ramp_held) != len(levels) - 2:
        raise BadInput("each level needs a held value and a time constant, and each inner level a ramp")
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(held) <= 0):
        raise BadInput("the held values must rise with the levels")
    if not math.isfinite(slope) or slope == 0:
        raise BadInput(f"the ramp slope is {slope} V/s")
    lags = (levels[1:-1] - np.interp(ramp_held, held, levels)) / slope
    if np.any(lags <= 0):
        raise SimulationFailed(f"a held value on a ramp is ahead of the input: lags {lags} s")
    delays = taus[1:-1] - lags
    return np.concatenate([delays[:1], delays, delays[-1:]])


def rise_and_fall_delays(core, taus):
    """Sampling delays at every level on a rising and on a falling input.

    The two sides are the same circuit, and their ramps run opposite ways,
    so one side gives the delays of either direction for both."""
    delays = {side: sample_delays(HELD_LEVELS_V, core[f"held_{side}"], core[f"ramp_{side}"], core[f"slope_{side}"], taus)
              for side in "pn"}
    if core["slope_p"] > 0 > core["slope_n"]:
        return delays["p"], delays["n"]
    if core["slope_n"] > 0 > core["slope_p"]:
        return delays["n"], delays["p"]
    raise BadInput(f"the ramps of the two sides run the same way ({core['slope_p']:g} and {core['slope_n']:g} V/s)")


def comparator_delays(corner):
    """t0 and tau of t = t0 + tau ln(1 V / |dV|) in each mode, at the slower common mode."""
    lines = ["vavdd avdd_s 0 {vdd}", "ravdd avdd_s avdd 1", "vdvdd dvdd_s 0 {dvdd}", "rdvdd dvdd_s dvdd 1",
             "vhalf halfvdd 0 {vdd/2}", "vhalfd halfdvdd 0 {dvdd/2}",
             "",
             "* A -2 mV decision sets each SR latch to outn, and the second,",
             "* of the size under test, flips it. Inputs change with the clock low.",
             "* Quiet mode resolves within 20 ns, so its decisions last 62.5 ns here.",
             "vclkfast clkfast_s 0 pulse(0 {dvdd} 19.5n 1n 1n 30.25n 62.5n)",
             "vclkquiet clkquiet_s 0 pulse(0 {dvdd} 19.5n 1n 1n 61.5n 125n)",
             "vlevelfast levelfast_s 0 0",
             "vlevelquiet levelquiet_s 0 {dvdd}"]
    for signal in ("clkfast", "clkquiet"):
        lines += [f"r{signal} {signal}_s {signal}_b 50",
                  f"xb{signal} {signal}_b 0 0 dvdd dvdd {signal} sky130_fd_sc_hd__buf_2"]
    for mode in ("fast", "quiet"):
        lines.append(f"xb{mode} level{mode}_s 0 0 dvdd dvdd level{mode} sky130_fd_sc_hd__buf_2")

    second = {"fast": 51.25e-9, "quiet": 82.5e-9}
    cases = []
    for mode in ("fast", "quiet"):
        for common in DELAY_COMMONS_V:
            for size in DELAY_INPUTS_V:
                case = f"{mode}_{len(cases)}"
                cases.append((case, mode, common, size))
                change = second[mode]
                for side, sign in (("p", 1), ("n", -1)):
                    lines.append(f"v{side}_{case} {side}_{case}_s 0 pwl(0 {common - sign * 1e-3:.6g} "
                                 f"{change:.6g} {common - sign * 1e-3:.6g} "
                                 f"{change + 1e-9:.6g} {common + sign * size / 2:.8g})")
                    lines.append(f"r{side}_{case} {side}_{case}_s {side}_{case} 1k")
                    lines.append(f"c{side}_{case} {side}_{case} 0 3.3p")
                lines.append(f"x_{case} p_{case} n_{case} clk{mode} level{mode} "
                             f"outp_{case} outn_{case} avdd 0 comparator")
                lines.append(f"xloadp_{case} outp_{case} 0 0 dvdd dvdd loadp_{case} sky130_fd_sc_hd__buf_2")
                lines.append(f"xloadn_{case} outn_{case} 0 0 dvdd dvdd loadn_{case} sky130_fd_sc_hd__buf_2")

    start = {"fast": "50n", "quiet": "125n"}
    lines += [".option noinit", ".control",
              "save v(clkfast) v(clkquiet) v(halfvdd) v(halfdvdd) "
              + " ".join(f"v(outp_{case})" for case, *_ in cases),
              "tran 20p 220n 0 0.1n",
              "let half = v(halfvdd)[0]",
              "let half_logic = v(halfdvdd)[0]"]
    for case, mode, _, _ in cases:
        lines.append(f"meas tran delay_{case} trig v(clk{mode}) val=$&half_logic rise=1 td={start[mode]} "
                     f"targ v(outp_{case}) val=$&half rise=1 td={start[mode]}")
    lines += [".endc", ".end", ""]
    log = run_body(corner, "model_comparator_delay", "comparator delay", "\n".join(lines))
    delays = printed(log, [f"delay_{case}" for case, *_ in cases])

    fits = {}
    for mode in ("fast", "quiet"):
        best = None
        for common in DELAY_COMMONS_V:
            chosen = [(size, delays[f"delay_{case}"]) for case, m, c, size in cases if m == mode and c == common]
            logs = np.log([1.0 / size for size, _ in chosen])
            times = np.array([budget.positive("comparator delay", delay) for _, delay in chosen])
            tau, t0 = np.polyfit(logs, times, 1)
            slowest = t0 + tau * math.log(1.0 / min(DELAY_INPUTS_V))
            if best is None or slowest > best[0]:
                best = (slowest, t0, tau)
        fits[mode] = best[1:]
    return fits


def comparator_offsets(corner):
    """Offset at each common mode of the offset search, in volts, on one fixed-seed mismatch draw.

    A corner run loads no mismatch models, which would give about zero at
    every common mode, so this run switches them on."""
    extra = ".param MC_MM_SWITCH=1\n"
    log = deck_run(corner, "model_comparator_offset", ROOT / "benches/comparator_offset.sp",
                   "comparator offset with mismatch", extra)
    values = figures.last_values(log, strict=r"offset_cm\d+_lsb")
    found = sorted((int(name[len("offset_cm"):-len("_lsb")]) / 1000, value * LSB_V)
                   for name, value in values.items() if re.fullmatch(r"offset_cm\d+_lsb", name))
    if len(found) != 5:
        raise SimulationFailed(f"the offset search printed {len(found)} common modes, not 5")
    return found


def comparator_noise(corner):
    """rms noise in volts of each mode, the worse common mode, from the .noise estimate."""
    kit_models = budget_bench.header_kit(budget.read_text(corner.header))[0]
    body = budget_bench.deck_body(ROOT / "benches/comparator_noise.sp")
    rms = budget_bench.comparator_noise(corner.directory, corner.header, corner.netlist, body, kit_models)
    return {mode: budget.worst(values, f"{mode} noise") * LSB_V for mode, values in rms.items()}


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

def parameters(corner, noise_and_mismatch=True):
    """Every parameter of the model at this corner, in the order that the model reads them."""
    kit_models, cap_corner, corner_factor = budget_bench.header_kit(budget.read_text(corner.header))
    mim = budget.read_mim(kit_models, cap_corner, corner_factor)
    drawn = budget.read_array(corner.netlist)
    unit = budget.unit_capacitance(mim, drawn.width_um, drawn.length_um)

    switch_ohms = budget_bench.switch_ohms(corner.directory, corner.header, corner.netlist, SWITCH_LEVELS_V,
                                           "model_switch")
    driver_ohms = budget_bench.driver_ohms(corner.directory, corner.header, corner.netlist, drawn.array.bits)
    devices = budget_bench.top_plate_devices(corner.directory, corner.header, corner.netlist)
    plate = dataclasses.replace(drawn.array, top_to_ground=drawn.array.top_to_ground + devices)
    switches = budget.Switches(max(switch_ohms), driver_ohms)
    core = core_held(corner)
    delays = comparator_delays(corner)

    values = []
    for volt, ohm in zip(SWITCH_LEVELS_V, switch_ohms):
        values += [(f"switch_volt{len(values) // 2}", volt), (f"switch_ohm{len(values) // 2}", ohm)]
    plate_farad = budget.top_capacitance(plate, unit)
    values += [("source_ohm", SOURCE_OHM), ("plate_farad", plate_farad)]
    taus = (SOURCE_OHM + np.interp(HELD_LEVELS_V, SWITCH_LEVELS_V, switch_ohms)) * plate_farad
    rise, fall = rise_and_fall_delays(core, taus)
    for level, volt in enumerate(HELD_LEVELS_V):
        values += [(f"held_volt{level}", volt), (f"held_p{level}_volt", core["held_p"][level]),
                   (f"held_n{level}_volt", core["held_n"][level]),
                   (f"sample_delay_rise{level}_s", rise[level]), (f"sample_delay_fall{level}_s", fall[level])]

    # Bit steps: the b8 step of the core, shared out by the extracted
    # branches; mismatch moves each side's branch by its own draw.
    branches = budget.branch_capacitances(drawn.array, unit)
    ratios = branches / branches[-1]
    positive_weights = core["step_p8"] * ratios
    negative_weights = core["step_n8"] * ratios
    if noise_and_mismatch:
        draw = np.random.default_rng(MISMATCH_SEED)
        sigma = budget.unit_mismatch(mim, drawn.width_um, drawn.length_um)
        mim_share = np.asarray(drawn.array.units) * unit / branches
        for weights in (positive_weights, negative_weights):
            spread = sigma / np.sqrt(np.asarray(drawn.array.units)) * mim_share
            weights *= 1 + spread * draw.standard_normal(len(weights))
        thermal = math.sqrt(budget.top_plate_noise(plate, unit, switches, corner.kelvin))
        offsets = comparator_offsets(corner)
        noise = comparator_noise(corner)
    else:
        thermal = 0.0
        offsets = [(common, 0.0) for common in (0.02, 0.15, 0.3, 0.45, 0.6)]
        noise = {"fast": 0.0, "quiet": 0.0}

    values.append(("thermal_sigma_volt", thermal))
    for bit in range(drawn.array.bits):
        values += [(f"weight_p{bit}_volt", positive_weights[bit]), (f"weight_n{bit}_volt", negative_weights[bit])]
    for level, (common, volt) in enumerate(offsets):
        values += [(f"offset_cm{level}_volt", common), (f"offset{level}_volt", volt)]
    values += [("noise_fast_sigma_volt", noise["fast"]), ("noise_quiet_sigma_volt", noise["quiet"]),
               ("delay_fast_t0_s", delays["fast"][0]), ("delay_fast_tau_s", delays["fast"][1]),
               ("delay_quiet_t0_s", delays["quiet"][0]), ("delay_quiet_tau_s", delays["quiet"][1]),
               ("seed", MISMATCH_SEED % 2 ** 31)]
    for name, value in values:
        if not math.isfinite(value):
            raise BadInput(f"model parameter {name} is {value}")
    return values


def write_parameters(path, values, note):
    lines = [f"# Written by the model bench: {note}\n"]
    lines += [f"{name} = {value:.9g}\n" for name, value in values]
    Path(path).write_text("".join(lines))


def held_curves(values):
    """Input levels and the held top plate of each side at them, from a parameter list."""
    table = dict(values)
    count = sum(1 for name in table if re.fullmatch(r"held_volt\d+", name))
    try:
        levels, held_p, held_n = (np.array([table[f"{prefix}{level}{suffix}"] for level in range(count)])
                                  for prefix, suffix in (("held_volt", ""), ("held_p", "_volt"), ("held_n", "_volt")))
    except KeyError as missing:
        raise BadInput(f"the parameters lack {missing}") from None
    if count < 3 or np.any(np.diff(levels) <= 0):
        raise BadInput(f"the held levels must be three or more, rising: {levels}")
    return levels, held_p, held_n


def differential_held(values):
    """Differential inputs and held differential top plates, the negative side at the mirrored level.

    The levels must be symmetric about their middle."""
    levels, held_p, held_n = held_curves(values)
    if not np.allclose(levels + levels[::-1], levels[0] + levels[-1], atol=1e-9):
        raise BadInput(f"the held levels are not symmetric: {levels}")
    return levels - levels[::-1], held_p - held_n[::-1]


def sample_gain(values):
    """Slope of the held differential top plate against the differential input, fitted over every level."""
    inputs, held = differential_held(values)
    return np.polyfit(inputs, held, 1)[0]


def held_bend(values):
    """Largest distance of the held differential top plate from its fitted line, in LSB."""
    inputs, held = differential_held(values)
    slope, intercept = np.polyfit(inputs, held, 1)
    return float(np.max(np.abs(held - (intercept + slope * inputs)))) / LSB_V


def full_scale(values):
    """Differential input at which the model's codes reach the top, in volts."""
    table = dict(values)
    top = sum(table[f"weight_{side}{bit}_volt"] for side in "pn" for bit in range(9)) / 2
    return (top + table["weight_p0_volt"] / 2 + table["weight_n0_volt"] / 2) / sample_gain(values)


# ----------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------

def compile_model(directory, sources=MODEL_SOURCES, name="model"):
    target = Path(directory).resolve() / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise SimulationFailed(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return target


def run_model(directory, program, parameter_file, name, **settings):
    """Codes of one model run, written to NAME.codes in directory."""
    codes = Path(directory) / f"{name}.codes"
    run_program(directory, program, name, parameter_file, codes=codes, **settings)
    return codes


def run_program(directory, program, name, parameter_file, **settings):
    """Run a compiled model bench in directory with its settings as plusargs, logging to NAME.log."""
    arguments = ["vvp", "-n", str(program), f"+model_parameters={parameter_file}"]
    arguments += [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(arguments, cwd=directory, capture_output=True, text=True)
    (Path(directory) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", result.stdout + result.stderr):
        raise SimulationFailed(f"the model run {name} failed, see {name}.log")


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main(arguments):
    if arguments:
        raise BadInput("usage: python3 -m bentar.model_bench")
    corner = corner_from_environment()
    values = parameters(corner)
    parameter_file = corner.directory / "model_parameters.txt"
    write_parameters(parameter_file, values, f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}")
    program = compile_model(corner.directory)
    scale = full_scale(values)

    amplitude = scale * 10 ** (SINE_DBFS / 20)
    results = {}
    for mode, quiet in (("fast", 0), ("quiet", 1)):
        codes = run_model(corner.directory, program, parameter_file, f"sine_{mode}", stimulus="sine", quiet=quiet,
                          samples=SINE_SAMPLES, cycles=SINE_CYCLES, amplitude=f"{amplitude:.9g}")
        results[mode] = spectrum.analyse(spectrum.read_codes(codes, count=SINE_SAMPLES))
    # The ramp gives about 80 hits a code. At 20 the worst DNL moved by
    # 0.15 LSB with the noise draw alone (0.18 to 0.34 LSB, bootstrapped
    # switch at ff_hot), half its limit, and at 80 by 0.01 LSB.
    ramp = run_model(corner.directory, program, parameter_file, "ramp", stimulus="ramp",
                     samples=RAMP_SAMPLES, amplitude=f"{scale * RAMP_OVERRANGE:.9g}")
    static = linearity.code_density(spectrum.read_codes(ramp, count=RAMP_SAMPLES))

    print(f"sndr_db = {results['fast'].sndr_db:.4f}")
    print(f"sfdr_db = {results['fast'].sfdr_db:.4f}")
    print(f"enob = {results['fast'].enob:.4f}")
    print(f"sndr_quiet_db = {results['quiet'].sndr_db:.4f}")
    print(f"dnl_lsb = {abs(static.dnl_lsb):.4f}")
    print(f"inl_lsb = {abs(static.inl_lsb):.4f}")
    print(f"hits_per_code = {static.hits_per_code:.2f}")
    print(f"full_scale_v = {scale:.5f}")
    print(f"held_bend_lsb = {held_bend(values):.4f}")
    delays = [value for name, value in values if name.startswith("sample_delay_")]
    print(f"sample_delay_min_ns = {min(delays) * 1e9:.4f}")
    print(f"sample_delay_max_ns = {max(delays) * 1e9:.4f}")
    print(f"sine_amplitude_v = {amplitude:.5f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BadInput, SimulationFailed, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
