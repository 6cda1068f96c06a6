#!/usr/bin/env python3
# ======================================================================
# cdac_array.py  Writes the binary-weighted MIM array netlist
# ======================================================================
"""Write spice/cdac_array.spice: one side's 512-unit array, the schematic that LVS matches."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bentar.array import UNIT_SIDE_UM  # noqa: E402

BITS = 9    # switched bits b8 .. b0


def netlist(side):
    lines = [
        "* " + "=" * 70,
        "* cdac_array.spice  One side's binary-weighted MIM array",
        "* " + "=" * 70,
        "* Written by spice/cdac_array.py; edit the script, not this file.",
        f"* Unit: sky130_fd_pr__cap_mim_m3_1 square of {side:g} um, top plate on capm,",
        "* one drawable step above the smallest that the budget accepts at ff_hot.",
        "* No wire loads: the drawn array's extraction carries them.",
        "",
        ".subckt cdac_array top " + " ".join(f"b{bit}" for bit in reversed(range(BITS))) + " bd avss",
    ]

    for bit in reversed(range(BITS)):
        units = 2 ** bit
        lines += ["", f"* b{bit}  {units} unit" + ("s" if units > 1 else "")]
        lines += [f"xc{bit}_{index} top b{bit} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}" for index in range(units)]
    lines += ["", "* dummy unit, plate held at VREF", f"xcd top bd sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
    lines += [".ends cdac_array", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--side", type=float, default=UNIT_SIDE_UM, help="unit square side in um")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("cdac_array.spice"))
    arguments = parser.parse_args()
    arguments.output.write_text(netlist(arguments.side))


if __name__ == "__main__":
    main()
