# ======================================================================
# test_switch_voltages.py  The voltage scan's device table against the switch
# ======================================================================

import re

from bentar import budget
from bentar.ngspice import ROOT


def scan_table():
    text = (ROOT / "benches" / "switch_voltages.sp").read_text()
    block = re.search(r"^set table = \((.*?)^\+ \)", text, re.MULTILINE | re.DOTALL)[1]
    return [tuple(line.lstrip("+").split()) for line in block.splitlines() if line.lstrip("+").strip()]


def switch_transistors():
    _, body = budget.subcircuit((ROOT / "spice" / "sample_switch.spice").read_text(), "sample_switch")
    return [tuple(line.split()[:5]) for _, line in body if re.search(r"\bsky130_fd_pr__[np]fet", line)]


def test_scan_lists_every_transistor_of_the_switch_with_its_terminals():
    assert scan_table() == switch_transistors()
