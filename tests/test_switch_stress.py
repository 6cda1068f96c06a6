# ======================================================================
# test_switch_stress.py  Device voltage and junction scans
# ======================================================================

import numpy as np
import pytest

from bentar import switch_stress
from bentar.figures import BadInput

SWITCH = """
.subckt sample_switch in out smp avdd avss
xinvn smpb smp avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xinvp smpb smp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xpass in smp out pwell sky130_fd_pr__nfet_01v8 w=8 l=0.15
cpw pwell avdd 30f
.ends sample_switch
"""

DECK = """title
xa ina outa smpa avdd 0 sample_switch
xb inb outb smpb avdd 0 sample_switch
"""


def write_raw(path, waves, flags="real", points=None):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    header = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def quiet_waves(time):
    """Two instances at rest: smp high, smpb low, wells at 0."""
    flat = np.zeros_like(time)
    waves = {"time": time, "v(avdd)": flat + 1.8}
    for name in ("a", "b"):
        waves.update({f"v(in{name})": flat + 0.3, f"v(out{name})": flat + 0.3, f"v(smp{name})": flat + 1.8,
                      f"v(x{name}.smpb)": flat.copy(), f"v(x{name}.pwell)": flat + 0.3})
    return waves


def scan(waves, what="device_voltage", after=0.0):
    ports, devices = switch_stress.transistors(SWITCH)
    calls = switch_stress.instances(DECK)
    return getattr(switch_stress, what)(waves, ports, devices, calls, after)


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def test_transistors_keep_their_terminals_and_polarity():
    ports, devices = switch_stress.transistors(SWITCH)
    assert ports == ["in", "out", "smp", "avdd", "avss"]
    assert [(d.name, d.drain, d.gate, d.source, d.bulk, d.polarity) for d in devices] == [
        ("xinvn", "smpb", "smp", "avss", "avss", "n"),
        ("xinvp", "smpb", "smp", "avdd", "avdd", "p"),
        ("xpass", "in", "smp", "out", "pwell", "n")]


def test_a_transistor_with_three_terminals_fails():
    with pytest.raises(BadInput):
        switch_stress.transistors(SWITCH.replace("xpass in smp out pwell", "xpass in smp out"))


def test_a_switch_without_its_supply_port_fails():
    with pytest.raises(BadInput):
        switch_stress.transistors(SWITCH.replace("smp avdd avss\n", "smp vdd avss\n", 1))


def test_a_deck_without_the_switch_fails():
    with pytest.raises(BadInput):
        switch_stress.instances("title\nr1 a b 1k\n")


# ----------------------------------------------------------------------
# Rawfile
# ----------------------------------------------------------------------

def test_rawfile_reads_back(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    write_raw(tmp_path / "run.raw", {"time": time, "v(a)": time * 2})
    waves = switch_stress.read_raw(tmp_path / "run.raw")
    assert np.allclose(waves["v(a)"], time * 2)


@pytest.mark.parametrize("damage", ["short", "complex", "missing"])
def test_damaged_rawfile_fails(tmp_path, damage):
    time = np.linspace(0, 1e-9, 5)
    path = tmp_path / "run.raw"
    if damage != "missing":
        write_raw(path, {"time": time, "v(a)": time}, flags="complex" if damage == "complex" else "real")
    if damage == "short":
        path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(BadInput):
        switch_stress.read_raw(path)


# ----------------------------------------------------------------------
# Scans
# ----------------------------------------------------------------------

def test_device_voltage_finds_a_gate_overshoot_and_its_time():
    time = np.linspace(0, 10e-9, 101)
    waves = quiet_waves(time)
    waves["v(smpa)"] = waves["v(smpa)"].copy()
    waves["v(smpa)"][40] = 2.1
    worst = scan(waves)
    assert worst.volt == pytest.approx(2.1)
    assert worst.seconds == pytest.approx(4e-9)
    assert "xa.xinvn" in worst.what


@pytest.mark.parametrize("larger", ["a", "b"])
def test_device_voltage_takes_the_larger_of_two_instances_in_either_order(larger):
    time = np.linspace(0, 10e-9, 101)
    waves = quiet_waves(time)
    smaller = "b" if larger == "a" else "a"
    waves[f"v(smp{larger})"] = waves[f"v(smp{larger})"] + 0.3
    waves[f"v(smp{smaller})"] = waves[f"v(smp{smaller})"] + 0.1
    worst = scan(waves)
    assert worst.volt == pytest.approx(2.1)
    assert worst.what.startswith(f"x{larger}.")


def test_device_voltage_skips_what_comes_before_the_start():
    time = np.linspace(0, 10e-9, 101)
    waves = quiet_waves(time)
    waves["v(smpa)"] = waves["v(smpa)"].copy()
    waves["v(smpa)"][10] = 2.5
    assert scan(waves, after=2e-9).volt == pytest.approx(1.8)


def test_junction_bias_of_a_p_well_above_its_diffusion_has_its_sign():
    time = np.linspace(0, 10e-9, 101)
    waves = quiet_waves(time)
    waves["v(xb.pwell)"] = waves["v(xb.pwell)"] + 0.5
    worst = scan(waves, "junction_bias")
    assert worst.volt == pytest.approx(0.5)
    assert "xb.xpass" in worst.what
    waves["v(xb.pwell)"] = waves["v(xb.pwell)"] - 1.0
    assert scan(waves, "junction_bias").volt == pytest.approx(0.0)


def test_junction_bias_of_a_p_well_above_the_supply():
    time = np.linspace(0, 10e-9, 101)
    waves = quiet_waves(time)
    for name in ("v(ina)", "v(outa)", "v(xa.pwell)"):
        waves[name] = waves[name] + 1.75
    worst = scan(waves, "junction_bias")
    assert worst.volt == pytest.approx(0.25)
    assert "deep n-well" in worst.what


def test_a_node_missing_from_the_rawfile_fails():
    time = np.linspace(0, 10e-9, 11)
    waves = quiet_waves(time)
    del waves["v(xb.smpb)"]
    with pytest.raises(BadInput):
        scan(waves)


def test_nested_calls_take_their_callers_nets():
    deck = SWITCH + """
.subckt core vin top smp avdd avss
xsw vin top smp avdd avss sample_switch
cload top avss 1p
.ends core
xdut a b s vdd 0 core
"""
    assert switch_stress.instances(deck) == {"xdut.xsw": ["a", "b", "s", "vdd", "0"]}
    ports, devices = switch_stress.transistors(SWITCH)
    assert switch_stress.saved_nodes(deck, ports, devices) == ["a", "b", "s", "vdd", "xdut.xsw.pwell",
                                                                "xdut.xsw.smpb"]


def test_a_call_with_too_few_nodes_fails():
    deck = SWITCH + "\n.subckt core vin top\nxsw vin top sample_switch\n.ends core\nxdut a b s core\n"
    with pytest.raises(BadInput):
        switch_stress.instances(deck)
