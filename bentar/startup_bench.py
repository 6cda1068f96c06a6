# ======================================================================
# startup_bench.py  Start-up from 0 V: codes and switch junctions
# ======================================================================
"""Command bench of the converter's start-up, run once per corner.

    python3 -m bentar.startup_bench

It runs benches/startup.sp under the corner's header and netlist, with a
.save line for every net of the sampling switches' transistors, which it
reads from the switch in $SIGNOFF_NETLIST. $SIGNOFF_DVDD_FIRST, where set,
chooses the order of the supplies (1 brings DVDD up first).
"""

import os
import re
import sys

import numpy as np

from bentar import budget, budget_bench, codes, figures, model_bench, switch_stress
from bentar.figures import BITS, LSB_V, TOP_CODE, BadInput
from bentar.ngspice import ROOT, SimulationFailed

DECK = ROOT / "benches" / "startup.sp"


def ideal_code(volt):
    """Code of a differential input on the nominal full scale."""
    return int(np.clip(np.floor(volt / LSB_V + 2 ** (BITS - 1)), 0, TOP_CODE))


def code_figures(first, third, volt):
    """Distance of the first code from the third, and of the third from the input's ideal code, in LSB."""
    first, third = codes.checked_codes([first, third])
    return abs(first - third), abs(third - ideal_code(volt))


def crossings(time, values, level, rising):
    """Times at which values cross level upward (rising) or downward, linearly interpolated."""
    above = values > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def converter_record(waves):
    """Reset release, the input there, and the code at each fall of VALID, from a start-up rawfile."""
    try:
        time, code, valid, logic, reset = (waves[name] for name in ("time", "v(code)", "v(valid)", "v(dvdd)",
                                                                    "v(rst_n)"))
        differential = waves["v(vinp_s)"] - waves["v(vinn_s)"]
    except KeyError as missing:
        raise BadInput(f"the rawfile has no {missing}") from None
    half = np.max(logic) / 2
    releases = crossings(time, reset, half, rising=True)
    if len(releases) != 1:
        raise BadInput(f"reset is released {len(releases)} times, not once")
    falls = crossings(time, valid, half, rising=False)
    if len(falls) < 3:
        raise BadInput(f"VALID falls {len(falls)} times, not three")
    read = np.interp(falls[:3], time, code)
    return float(releases[0]), float(np.interp(releases[0], time, differential)), read


def main(arguments):
    if arguments:
        raise BadInput("usage: python3 -m bentar.startup_bench")
    corner = model_bench.corner_from_environment()
    order = figures.number("$SIGNOFF_DVDD_FIRST", os.environ.get("SIGNOFF_DVDD_FIRST", "1"))
    if order not in (0, 1):
        raise BadInput(f"$SIGNOFF_DVDD_FIRST is {order}, not 0 or 1")
    order = int(order)

    netlist = budget.read_text(corner.netlist)
    ports, devices = switch_stress.transistors(netlist)
    body = re.sub(r"^\s*\.end\s*$", "", budget_bench.deck_body(DECK), flags=re.IGNORECASE | re.MULTILINE)
    nets = switch_stress.saved_nodes(body + "\n" + netlist, ports, devices)
    body += "\n.save " + " ".join(f"v({net})" for net in nets) + "\n"
    body += f".param dvdd_first = {order}\n.end\n"
    kit_models = budget_bench.header_kit(budget.read_text(corner.header))[0]
    budget_bench.run_body(corner.directory, "startup", "converter start-up", corner.header, corner.netlist,
                          body, kit_models, rawfile="startup.raw")

    waves = switch_stress.read_raw(corner.directory / "startup.raw")
    release, volt, read = converter_record(waves)
    first, third = read[0], read[2]
    first_difference, third_error = code_figures(first, third, volt)

    calls = switch_stress.instances(body + "\n" + netlist)
    ramp = switch_stress.junction_bias(
        {name: values[waves["time"] <= release] for name, values in waves.items()}, ports, devices, calls)
    whole = switch_stress.junction_bias(waves, ports, devices, calls)

    print(f"worst junction in the ramp: {ramp.what} at {ramp.seconds * 1e9:.1f} ns")
    print(f"worst junction in the run: {whole.what} at {whole.seconds * 1e9:.1f} ns")
    print(f"dvdd_first = {order}")
    print(f"input_v = {volt:.4f}")
    print(f"ideal_code = {ideal_code(volt)}")
    print(f"first_code = {first:.0f}")
    print(f"third_code = {third:.0f}")
    print(f"first_code_difference_lsb = {first_difference:.0f}")
    print(f"third_code_error_lsb = {third_error:.0f}")
    print(f"junction_forward_ramp_v = {ramp.volt:.4f}")
    print(f"junction_forward_run_v = {whole.volt:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BadInput, SimulationFailed, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
