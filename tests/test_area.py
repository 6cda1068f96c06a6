# ======================================================================
# test_area.py  Tests of the area estimate of undrawn blocks
# ======================================================================

import pytest

from bentar import area
from bentar.figures import BadInput


def block(*devices):
    return ".subckt cell a b\n" + "\n".join(devices) + "\n.ends cell\n"


def test_transistor_takes_its_diffusions_and_the_routing_factor():
    found = area.estimate(block("xm a b b b sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58"),
                          "cell")
    assert found.transistor_um2 == pytest.approx(2 * 1.08)
    assert found.total_um2 == pytest.approx(3 * 2 * 1.08)


def test_mim_takes_its_plate_and_spacing():
    found = area.estimate(block("xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=4"), "cell")
    assert found.mim_um2 == pytest.approx(10.84 * 4.84)
    assert found.total_um2 == pytest.approx(10.84 * 4.84)


def test_wire_loads_take_no_area():
    assert area.estimate(block("cwire a b 4f"), "cell").total_um2 == 0


@pytest.mark.parametrize("device", [
    "xm a b b b sky130_fd_pr__nfet_01v8 l=0.5",
    "xr a b sky130_fd_pr__res_xhigh_po w=1 l=5",
    "xm a b b b sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2",
    "r1 a b 1k",
])
def test_devices_without_a_rule_fail(device):
    with pytest.raises(BadInput):
        area.estimate(block(device), "cell")


def test_missing_cell_fails():
    with pytest.raises(BadInput):
        area.estimate(block("cwire a b 4f"), "other")
