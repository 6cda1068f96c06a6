# ======================================================================
# area.py  Area estimate of an undrawn block from its devices
# ======================================================================
"""Estimated area of a block that is not drawn yet, from its netlist.

    python3 -m bentar.area

A transistor takes W (L + 2 x 0.29 um of diffusion), and the block's
transistors together take three times their sum for spacing, wells and
wiring. A MIM capacitor takes its plate with 0.84 um of capm spacing on
each side in x and y shared with a neighbour, (w + 0.84)(l + 0.84). Fixed
capacitors (wire loads) take no area.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

from bentar import budget
from bentar.figures import BadInput

DIFFUSION_UM    = 0.29
ROUTING_FACTOR  = 3.0
MIM_SPACING_UM  = 0.84
MIM_DEVICE      = "sky130_fd_pr__cap_mim_m3_1"
TRANSISTOR_KIND = "sky130_fd_pr__"
ROOT            = Path(__file__).resolve().parents[1]
BLOCKS          = (("sample_switch", 2), ("cdac_drivers", 2), ("comparator", 1))


@dataclass(frozen=True)
class Estimate:
    transistor_um2: float
    mim_um2: float

    @property
    def total_um2(self):
        return ROUTING_FACTOR * self.transistor_um2 + self.mim_um2


def estimate(text, cell):
    """Estimate of one subcircuit's area."""
    _, body = budget.subcircuit(text, cell)
    transistors = 0.0
    mims = 0.0
    for line_number, line in body:
        words = line.split()
        where = f"{cell}, line {line_number}"
        kind = words[0][0].lower()
        if kind == "c":
            continue
        if kind != "x":
            raise BadInput(f"{where}: no area rule for {words[0]}")
        _, device, values = budget.subcircuit_call(words, where)
        if "w" not in values or "l" not in values:
            raise BadInput(f"{where}: {device} needs w and l")
        width = budget.positive(f"{where}: w", values["w"])
        length = budget.positive(f"{where}: l", values["l"])
        if budget.multiplier(values, where) != 1:
            raise BadInput(f"{where}: a multiplier is not counted")
        if device == MIM_DEVICE:
            mims += (width + MIM_SPACING_UM) * (length + MIM_SPACING_UM)
        elif device.startswith(TRANSISTOR_KIND) and ("fet" in device):
            transistors += width * (length + 2 * DIFFUSION_UM)
        else:
            raise BadInput(f"{where}: no area rule for {device}")
    return Estimate(transistors, mims)


def main(arguments):
    if arguments:
        raise BadInput("usage: python3 -m bentar.area")
    total = 0.0
    for cell, copies in BLOCKS:
        found = estimate(budget.read_text(ROOT / "spice" / f"{cell}.spice"), cell)
        total += copies * found.total_um2
        print(f"{cell}_um2 = {found.total_um2:.0f}")
        print(f"{cell}_copies = {copies}")
    print(f"estimated_um2 = {total:.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BadInput, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
