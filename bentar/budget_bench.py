# ======================================================================
# budget_bench.py  Sizing budget bench with its block simulations
# ======================================================================
"""Command bench of the unit-capacitor budget, run once per corner.

    python3 -m bentar.budget_bench benches/comparator_noise.sp

The array's capacitances come from $SIGNOFF_NETLIST, the MIM figures from
the kit files that $SIGNOFF_HEADER includes, and the switch resistances and
comparator noise from ngspice runs in $SIGNOFF_DIR.
"""

import dataclasses
import re
import sys
from pathlib import Path

from bentar import budget, figures, ngspice
from bentar.figures import BadInput
from bentar.ngspice import SimulationFailed, preamble

LEVELS_V = (0.0, 0.3, 0.6, 0.9, 1.2)   # sampling switch input, one side's range
PROBE_V  = 0.01                        # across each switch while its current is read
SETTLE   = "40n"
CELLS    = ("sample_switch", "cdac_array", "cdac_drivers", "comparator")


# ----------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------

def header_kit(text):
    """Kit model folder (.../libs.tech/combined/continuous), cap corner and corner_factor of a signoff header."""
    includes = re.findall(r"^\s*\.include\s+\"?([^\s\"]+)\"?", text, re.IGNORECASE | re.MULTILINE)
    caps = [path for path in includes if re.search(r"parameters_cap_\w+\.spice$", path)]
    globals_ = [path for path in includes if path.endswith("models_global.spice")]
    if len(caps) != 1 or len(globals_) != 1:
        raise BadInput(f"the header includes {len(caps)} cap parameter files and "
                       f"{len(globals_)} models_global files, not one of each")
    directory = Path(caps[0]).parent
    if Path(globals_[0]).parent != directory:
        raise BadInput("the header takes its cap parameters and models_global from different folders")
    cap_corner = re.search(r"parameters_cap_(\w+)\.spice$", caps[0])[1]
    return directory, cap_corner, budget.kit_parameter(text, "corner_factor", None)


# ----------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------

def probe_ohms(directory, name, lines, sources):
    """On-resistance behind each of sources, a PROBE_V source across one switch, read at SETTLE."""
    control = [".control", "tran 0.1n 50n"]
    for source in sources:
        control += [f"meas tran current_{source} find i({source}) at={SETTLE}",
                    f"let ohm_{source} = {PROBE_V:g} / abs(current_{source})",
                    f'echo "{source}_ohm = $&ohm_{source}"']
    control += [".endc", ".end", ""]
    values = figures.every_value(ngspice.run_deck(directory, name, "\n".join(lines + control)))

    ohms = []
    for source in sources:
        found = ngspice.required(values, f"{source}_ohm")
        if len(found) != 1:
            raise SimulationFailed(f"{source}_ohm was printed {len(found)} times, not once")
        ohms.append(budget.positive(f"resistance through {source}", found[0]))
    return ohms


def switch_ohms(directory, header, netlist, levels=LEVELS_V, name="sample_switch"):
    """On-resistance of the tracking switch at each input level.

    The switch holds for its first 10 ns, so that its bootstrap capacitor
    charges, and then tracks."""
    lines = [preamble("sampling switch on-resistance", header, netlist),
             "vsupply supply 0 {vdd}",
             "rsupply supply avdd 1",
             "vsample sample 0 pwl(0 0 10n 0 11n {vdd})"]
    for index, level in enumerate(levels):
        lines += [f"xswitch{index} in{index} out{index} sample avdd 0 sample_switch",
                  f"vin{index} in{index} 0 {level + PROBE_V / 2:g}",
                  f"vout{index} out{index} 0 {level - PROBE_V / 2:g}"]
    sources = [f"vout{index}" for index in range(len(levels))]
    return probe_ohms(directory, name, lines, sources)


def sampling_switch_ohm(directory, header, netlist):
    """Largest on-resistance of the tracking switch across the input range."""
    return max(switch_ohms(directory, header, netlist))


def driver_ohms(directory, header, netlist, bits):
    """Each driver's larger on-resistance, to ground and to VREF, b0 first."""
    plates = [f"b{bit}" for bit in reversed(range(bits))]
    lines = [preamble("driver on-resistance", header, netlist),
             "vsupply supply 0 {vdd}",
             "rsupply supply dvdd 1",
             "vreference reference 0 {vref}",
             "rreference reference vref_r 20",
             "lreference vref_r vref 1n",
             "",
             "* inputs at 1, plates pulled to ground",
             "xdown " + " ".join(["dvdd"] * bits) + " " + " ".join(f"{plate}_down" for plate in plates)
             + " vref 0 cdac_drivers",
             "",
             "* inputs at 0, plates pulled to VREF",
             "xup " + " ".join(["0"] * bits) + " " + " ".join(f"{plate}_up" for plate in plates)
             + " vref 0 cdac_drivers"]
    for plate in plates:
        lines += [f"vdown_{plate} {plate}_down 0 {PROBE_V:g}",
                  f"vup_{plate} vref {plate}_up {PROBE_V:g}"]
    sources = [f"v{direction}_b{bit}" for bit in range(bits) for direction in ("down", "up")]
    ohms = probe_ohms(directory, "cdac_drivers", lines, sources)
    return tuple(max(ohms[2 * bit], ohms[2 * bit + 1]) for bit in range(bits))


def top_plate_devices(directory, header, netlist):
    """Capacitance that the held sampling switch and one comparator input add to a top plate, in farads.

    Taken from the imaginary part of the probe current at 1 MHz, with the
    comparator in reset and in evaluation; the larger one counts."""
    lines = [preamble("top-plate device capacitance", header, netlist),
             "vsupply supply 0 {vdd}",
             "rsupply supply avdd 1",
             "vcommon common 0 0.6"]
    for state, clock in (("reset", "0"), ("evaluate", "{vdd}")):
        lines += [f"vprobe_{state} top_{state} 0 dc 0.6 ac 1",
                  f"vclock_{state} clock_{state} 0 {clock}",
                  f"xswitch_{state} common top_{state} 0 avdd 0 sample_switch",
                  f"xcomparator_{state} top_{state} common clock_{state} 0 out_p_{state} out_n_{state} avdd 0 comparator"]
    lines += [".control", "ac lin 1 1meg 1meg"]
    for state in ("reset", "evaluate"):
        lines += [f"let cap_{state} = abs(imag(i(vprobe_{state}))) / (2 * pi * 1e6)",
                  f'echo "top_devices_farad = $&cap_{state}"']
    lines += [".endc", ".end", ""]
    log = ngspice.run_deck(directory, "top_plate_devices", "\n".join(lines))
    values = ngspice.required(figures.every_value(log), "top_devices_farad")
    if len(values) != 2:
        raise SimulationFailed(f"{len(values)} top-plate capacitances for two comparator states")
    return max(budget.positive("top-plate device capacitance", value) for value in values)


def deck_body(path, cells=CELLS):
    """A deck's lines after its title, with its includes read in, less the listed cells' own files."""
    lines = ngspice.flatten(path, cells).splitlines()
    if len(lines) < 2:
        raise BadInput(f"{path} holds no deck")
    return "\n".join(lines[1:]) + "\n"


def standard_cells(body, kit_models, directory):
    """Copy the kit's subcircuits of every standard cell that a deck names, as signoff does for its decks."""
    names = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", body, re.IGNORECASE)))
    library = kit_models.parents[2] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = budget.read_text(library) if names else ""
    cells = []
    for name in names:
        found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not found:
            raise BadInput(f"{library} has no {name}")
        cells.append(found[0])
    path = directory / "standard_cells.spice"
    path.write_text("* standard cells named by the deck run last\n" + "\n\n".join(cells) + "\n")
    return path


def run_body(directory, name, title, header, netlist, body, kit_models, rawfile=None):
    """Run a deck body after the header and netlist, with the kit cells that it names, and return its log."""
    cells = standard_cells(body, kit_models, directory)
    deck = preamble(title, header, netlist) + f".include {cells}\n" + body
    return ngspice.run_deck(directory, name, deck, rawfile)


def comparator_noise(directory, header, netlist, body, kit_models):
    """rms noise in nominal LSB of each mode, at every common mode the deck runs."""
    log = run_body(directory, "comparator_noise", "comparator noise", header, netlist, body, kit_models)
    values = figures.every_value(log)
    return {mode: ngspice.required(values, f"noise_{mode}_lsb") for mode in ("fast", "quiet")}


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 1:
        raise BadInput("usage: python3 -m bentar.budget_bench COMPARATOR_NOISE_DECK")
    noise_body = deck_body(Path(arguments[0]))
    directory = Path(ngspice.environment("SIGNOFF_DIR"))
    header = Path(ngspice.environment("SIGNOFF_HEADER"))
    netlist = Path(ngspice.environment("SIGNOFF_NETLIST"))
    kelvin = figures.number("SIGNOFF_TEMP", ngspice.environment("SIGNOFF_TEMP")) + 273.15

    # kit and array
    kit_models, cap_corner, corner_factor = header_kit(budget.read_text(header))
    mim = budget.read_mim(kit_models, cap_corner, corner_factor)
    drawn = budget.read_array(netlist)
    array = drawn.array
    coupling = budget.check_coupling(array, budget.unit_capacitance(mim, drawn.width_um, drawn.length_um))

    # block simulations
    switches = budget.Switches(sampling_switch_ohm(directory, header, netlist),
                               driver_ohms(directory, header, netlist, array.bits))
    noise = comparator_noise(directory, header, netlist, noise_body, kit_models)

    # The switch and the comparator load the top plate as much as its wiring.
    devices = top_plate_devices(directory, header, netlist)
    array = dataclasses.replace(array, top_to_ground=array.top_to_ground + devices)

    # budget as drawn, and the sweep
    drawn_budget = budget.budget(array, mim, drawn.width_um, drawn.length_um, switches, noise, kelvin)
    rows = budget.sweep(array, mim, switches, noise, kelvin)
    budget.write_table(rows, directory / "sweep.csv")
    best = budget.smallest_within(rows, budget.LIMIT_LSB)

    print(f"budget_lsb = {drawn_budget.total_lsb:.6g}")
    print(f"thermal_lsb = {drawn_budget.thermal_lsb:.6g}")
    print(f"comparator_lsb = {drawn_budget.comparator_lsb:.6g}")
    print(f"mismatch_lsb = {drawn_budget.mismatch_lsb:.6g}")
    print(f"unit_fF = {drawn_budget.unit_farad * 1e15:.6g}")
    if best is None:
        print(f"no unit up to {budget.SWEEP_UM[-1]} um is within {budget.LIMIT_LSB} LSB", file=sys.stderr)
    else:
        print(f"best_side_um = {best.width_um:.6g}")
    print(f"coupling_error_lsb = {coupling:.6g}")
    print(f"array_top_to_ground_fF = {array.top_to_ground * 1e15:.6g}")
    for bit, farad in enumerate(array.top_to_bottom):
        print(f"top_to_b{bit}_fF = {farad * 1e15:.6g}")
    print(f"top_devices_fF = {devices * 1e15:.6g}")
    print(f"sample_switch_ohm = {switches.sampling_ohm:.6g}")
    for bit, ohm in enumerate(switches.driver_ohms):
        print(f"driver_b{bit}_ohm = {ohm:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BadInput, SimulationFailed) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
