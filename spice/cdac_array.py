#!/usr/bin/env python3
# ======================================================================
# cdac_array.py  Writes the binary-weighted MIM array netlist
# ======================================================================
"""Write spice/cdac_array.spice: one side's 512-unit array with its estimated wire loads."""

import argparse
from pathlib import Path

# ----------------------------------------------------------------------
# Array and wire-load estimates
# ----------------------------------------------------------------------

UNIT_SIDE_UM = 1.55         # next step above the budget sweep's 1.50 um at ff_hot
BITS         = 9            # switched bits b8 .. b0
SPACING_UM   = 1.27         # capm to capm, with m3 enclosure of the bottom plate

# Estimated before layout. The top-plate strap runs on met4 over every unit,
# the bottom-plate routes on met2/met3 below the array. A bit's route must
# not cross under the top-plate trunk unshielded: a fixed coupling per bit
# makes the small bits heavy and shows as mid-scale DNL.
TOP_TO_SUBSTRATE_FF_PER_UM2 = 0.012     # met4 strap and capm fringe, over the array area
TOP_TO_BOTTOM_FF_PER_UNIT   = 0.05      # capm fringe onto the unit's own bottom-plate route
BOTTOM_TO_SUBSTRATE_FF_PER_UNIT = 0.25  # met3 plate and local route
BOTTOM_TO_SUBSTRATE_FF_PER_BIT  = 2.0   # route from the driver to the array


def array_area_um2(side):
    pitch = side + SPACING_UM
    columns = 24  # 512 units and a ring of edge dummies in a square
    return (columns * pitch) ** 2


def netlist(side):
    lines = [
        "* " + "=" * 70,
        "* cdac_array.spice  One side's binary-weighted MIM array",
        "* " + "=" * 70,
        "* Written by spice/cdac_array.py; edit the script, not this file.",
        f"* Unit: sky130_fd_pr__cap_mim_m3_1 square of {side:g} um, top plate on capm.",
        "* Wire loads are estimates until the array is drawn.",
        "",
        ".subckt cdac_array top " + " ".join(f"b{bit}" for bit in reversed(range(BITS))) + " bd avss",
    ]

    for bit in reversed(range(BITS)):
        units = 2 ** bit
        lines += ["", f"* b{bit}  {units} units"]
        lines += [f"xc{bit}_{index} top b{bit} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}" for index in range(units)]
    lines += ["", "* dummy unit, plate held at VREF", f"xcd top bd sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]

    lines += ["", "* estimated wire loads"]
    top_to_substrate = TOP_TO_SUBSTRATE_FF_PER_UM2 * array_area_um2(side)
    lines.append(f"cts   top  avss {top_to_substrate:.2f}f")
    for bit in reversed(range(BITS)):
        units = 2 ** bit
        top_to_bottom = TOP_TO_BOTTOM_FF_PER_UNIT * units
        bottom_to_substrate = BOTTOM_TO_SUBSTRATE_FF_PER_BIT + BOTTOM_TO_SUBSTRATE_FF_PER_UNIT * units
        lines.append(f"ctb{bit}  top  b{bit}  {top_to_bottom:.2f}f")
        lines.append(f"cbs{bit}  b{bit}   avss {bottom_to_substrate:.2f}f")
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
