# ======================================================================
# test_budget.py  Tests of the unit-capacitor budget
# ======================================================================

import math
import os
from pathlib import Path

import numpy as np
import pytest

from bentar import budget
from bentar import budget_bench

CASES = Path(__file__).parent / "cases" / "budget"
KELVIN = 300.0
KT = budget.BOLTZMANN * KELVIN


def ideal_array(bits=9):
    return budget.Array(tuple(2 ** bit for bit in range(bits)), (0.0,) * bits, 1, 0.0)


def switches(bits=9, ohm=100.0):
    return budget.Switches(ohm, (ohm,) * bits)


# ----------------------------------------------------------------------
# Thermal noise
# ----------------------------------------------------------------------

@pytest.mark.parametrize("ohm", [10.0, 1e3, 1e5])
def test_one_bit_array_with_one_switch_gives_kt_over_c(ohm):
    unit = 10e-15
    assert budget.sampling_switch_noise(ohm, unit, KELVIN) == pytest.approx(KT / unit, rel=1e-12)


def test_two_bit_array_sums_each_switch_through_its_divider():
    # Units 1 and 2 and a dummy give C_top = 4 C. The sampling switch leaves
    # kT/4C, b0 kT/(3C * 4C) * C and b1 kT/(2C * 4C) * 2C, so 7/12 kT/C in all.
    unit = 1e-12
    array = budget.Array((1, 2), (0.0, 0.0), 1, 0.0)
    power = budget.top_plate_noise(array, unit, switches(2), KELVIN)
    assert power == pytest.approx(7 / 12 * KT / unit, rel=1e-12)


def test_doubled_capacitance_halves_noise_power():
    array = budget.Array((1, 2, 4), (0.1e-15, 0.2e-15, 0.3e-15), 1, 20e-15)
    doubled = budget.Array((1, 2, 4), (0.2e-15, 0.4e-15, 0.6e-15), 1, 40e-15)
    single = budget.top_plate_noise(array, 10e-15, switches(3), KELVIN)
    double = budget.top_plate_noise(doubled, 20e-15, switches(3), KELVIN)
    assert double == pytest.approx(single / 2, rel=1e-12)


def test_switch_resistance_drops_out_of_the_whole_band():
    array = ideal_array()
    low = budget.top_plate_noise(array, 10e-15, switches(ohm=50.0), KELVIN)
    high = budget.top_plate_noise(array, 10e-15, switches(ohm=5e3), KELVIN)
    assert high == pytest.approx(low, rel=1e-12)


def test_thermal_term_is_three_sigma_of_both_sides_in_code_widths():
    unit = 10e-15
    array = ideal_array()
    power = budget.top_plate_noise(array, unit, switches(), KELVIN)
    expected = 3 * math.sqrt(2 * power) / (0.5 * budget.LSB_V)
    assert budget.thermal_lsb(array, unit, switches(), KELVIN, 0.5) == pytest.approx(expected, rel=1e-12)


# ----------------------------------------------------------------------
# Weights and transitions
# ----------------------------------------------------------------------

def test_ideal_weights_are_powers_of_two_and_transitions_fall_on_each_code():
    weights = budget.bit_weights(ideal_array(), 10e-15)
    assert weights == pytest.approx([2.0 ** bit for bit in range(9)], rel=1e-12)
    levels = budget.transition_levels(weights, weights)
    assert levels == pytest.approx(np.arange(1, 1024) - 512.0, abs=1e-9)
    inl, dnl = budget.linearity(weights, weights)
    assert np.abs(inl).max() < 1e-9 and np.abs(dnl).max() < 1e-9


def test_top_to_ground_lowers_every_weight():
    plain = budget.bit_weights(ideal_array(), 10e-15)
    loaded = budget.Array(ideal_array().units, (0.0,) * 9, 1, 100e-15)
    assert np.all(budget.bit_weights(loaded, 10e-15) < plain)


def test_top_to_bottom_raises_its_own_weight_only():
    plain = budget.bit_weights(ideal_array(), 10e-15)
    coupled = budget.Array(ideal_array().units, (0.0, 0.0, 0.0, 0.5e-15) + (0.0,) * 5, 1, 0.0)
    weights = budget.bit_weights(coupled, 10e-15)
    assert weights[3] > plain[3]
    assert np.all(np.delete(weights, 3) < np.delete(plain, 3))


def test_positive_side_bit_moves_only_the_codes_that_dropped_it():
    # D9 = 1 drops b8 of the positive side, so codes above mid-scale move up
    # with it and codes below stay.
    ideal = np.array([2.0 ** bit for bit in range(9)])
    heavier = ideal.copy()
    heavier[8] += 0.5
    shift = budget.transition_levels(heavier, ideal) - budget.transition_levels(ideal, ideal)
    codes = np.arange(1, 1024)
    assert shift[codes > 512] == pytest.approx(0.5)
    assert shift[codes <= 512] == pytest.approx(0.0)
    mirrored = budget.transition_levels(ideal, heavier) - budget.transition_levels(ideal, ideal)
    assert mirrored[codes < 512] == pytest.approx(-0.5)
    assert mirrored[codes >= 512] == pytest.approx(0.0)


def test_mid_scale_dnl_sigma_has_its_known_value():
    # Code 511 spans b8 of the negative side against b7..b0 of the positive
    # side. Each weight is a share of its own side's 512 units, so either
    # varies with 128 unit variances, and the code's width with 256.
    sigma = 0.002
    inl_sigma, dnl_sigma = budget.linearity_sigma(ideal_array(), 10e-15, sigma)
    assert dnl_sigma[510] == pytest.approx(16 * sigma, rel=0.01)
    assert inl_sigma[0] == pytest.approx(0.0, abs=1e-12)


def test_mismatch_term_adds_parasitic_error_to_three_sigma():
    sigma = 0.002
    unit = 10e-15
    coupled = budget.Array(ideal_array().units, (0.0,) * 8 + (5e-15,), 1, 0.0)
    weights = budget.bit_weights(coupled, unit)
    inl, dnl = budget.linearity(weights, weights)
    inl_sigma, dnl_sigma = budget.linearity_sigma(coupled, unit, sigma)
    expected = max(np.max(np.abs(inl) + 3 * inl_sigma), np.max(np.abs(dnl) + 3 * dnl_sigma))
    assert budget.mismatch_lsb(coupled, unit, sigma) == pytest.approx(expected, rel=1e-12)
    assert budget.mismatch_lsb(coupled, unit, sigma) > budget.mismatch_lsb(ideal_array(), unit, sigma) + 0.3


# ----------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rms_by_mode", [
    {"fast": [0.060, 0.070], "quiet": [0.050, 0.055]},
    {"fast": [0.070, 0.060], "quiet": [0.055, 0.050]},
    {"fast": [0.050, 0.055], "quiet": [0.060, 0.070]},
    {"quiet": [0.070, 0.060], "fast": [0.055, 0.050]},
])
def test_comparator_term_takes_the_worst_mode_and_common_mode(rms_by_mode):
    assert budget.comparator_lsb(rms_by_mode, 0.5) == pytest.approx(3 * 0.070 / 0.5)


@pytest.mark.parametrize("inl, dnl, expected", [
    ([0.1, -0.3, 0.2], [0.05, -0.1], 0.3),
    ([0.05, -0.1], [0.1, -0.3, 0.2], 0.3),
])
def test_worst_linearity_takes_the_larger_of_inl_and_dnl(inl, dnl, expected):
    assert budget.worst_linearity(np.array(inl), np.array(dnl)) == pytest.approx(expected)


def test_smallest_within_takes_the_smallest_passing_unit():
    def row(side, total):
        return budget.Budget(side, side, side * 1e-15, total, 0.0, 0.0)
    rows = [row(3.0, 0.40), row(1.0, 0.90), row(2.0, 0.45), row(2.5, 0.60)]
    assert budget.smallest_within(rows, 0.5).width_um == 2.0
    assert budget.smallest_within(rows, 0.3) is None


def test_sweep_falls_with_the_unit_on_an_ideal_array():
    mim = budget.Mim(2e-15, 0.15, 4.7e-3)
    rows = budget.sweep(ideal_array(), mim, switches(), {"fast": [0.067], "quiet": [0.05]}, KELVIN,
                        sides=(1.0, 2.0, 4.0))
    totals = [row.total_lsb for row in rows]
    assert totals[0] > totals[1] > totals[2]
    assert rows[1].unit_farad == pytest.approx(2e-15 * 2.15 ** 2)


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def test_array_reader_takes_units_and_parasitics():
    drawn = budget.read_array(CASES / "array_three_bits.spice", cell="tiny")
    assert drawn.array.units == (1, 2, 4)
    assert drawn.array.dummy_units == 1
    assert drawn.array.top_to_bottom == pytest.approx((0.2e-15, 0.0, 3.0e-15))
    assert drawn.array.top_to_ground == pytest.approx(61e-15)
    assert (drawn.width_um, drawn.length_um) == (2.2, 2.2)


def test_array_reader_reads_the_project_array():
    drawn = budget.read_array(Path(__file__).parents[1] / "spice" / "cdac_array.spice")
    assert drawn.array.units == tuple(2 ** bit for bit in range(9))
    assert drawn.array.dummy_units == 1


def test_array_reader_fails_on_a_garbled_line():
    with pytest.raises(budget.BadInput, match="line 24"):
        budget.read_array(CASES / "array_garbled.spice", cell="tiny")


@pytest.mark.parametrize("change, message", [
    (("x00 TOP B0", "x00 B0 TOP"), "top plate"),
    (("x00 TOP B0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2", "c00 TOP B0 11f"), "b0 has no unit"),
    (("x11 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=2.2", "x11 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=2.1"), "sizes"),
    (("x10 TOP B1 sky130_fd_pr__cap_mim_m3_1", "x10 TOP B1 sky130_fd_pr__cap_mim_m3_2"), "is not a"),
    (("c7 B1  VSS 20f", "c7 B1  VX 20f"), "none of the ports"),
    (("c7 B1  VSS 20f", "r7 B1  VSS 20"), "unexpected line"),
    ((".ends tiny", ""), "no .ends"),
])
def test_array_reader_fails_on_a_wrong_array(tmp_path, change, message):
    text = (CASES / "array_three_bits.spice").read_text()
    assert change[0] in text
    netlist = tmp_path / "array.spice"
    netlist.write_text(text.replace(change[0], change[1]))
    with pytest.raises(budget.BadInput, match=message):
        budget.read_array(netlist, cell="tiny")


def test_array_reader_fails_without_the_cell():
    with pytest.raises(budget.BadInput, match="0 subcircuits cdac_array"):
        budget.read_array(CASES / "array_three_bits.spice")


def test_kit_reader_takes_the_corner_values():
    mim = budget.read_mim(CASES / "kit", "low", 1)
    assert mim.area_farad == pytest.approx(1.78e-15)
    assert mim.dw_um == pytest.approx(0.055)
    assert mim.matching == pytest.approx(4.7e-3)
    assert budget.unit_capacitance(mim, 2.2, 2.2) == pytest.approx(1.78e-15 * 2.255 ** 2)
    assert budget.unit_mismatch(mim, 2.2, 2.2) == pytest.approx(4.7e-3 / 2.255)


def test_kit_reader_fails_on_a_missing_parameter():
    with pytest.raises(budget.BadInput, match="sw_cap_mim_dw is defined 0 times"):
        budget.read_mim(CASES / "kit_without_dw", "low", 1)


@pytest.mark.parametrize("corner", ["typical", "", None])
def test_kit_reader_fails_on_an_unknown_corner(corner):
    with pytest.raises(budget.BadInput):
        budget.read_mim(CASES / "kit", corner, 1)


def test_kit_reader_fails_on_a_missing_file():
    with pytest.raises(budget.BadInput, match="cannot read"):
        budget.read_mim(CASES / "kit", "high", 1)


def test_kit_reader_reads_the_installed_kit():
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    low = budget.read_mim(folder, "low", 1)
    assert (low.area_farad, low.dw_um, low.matching) == pytest.approx((1.78e-15, 0.055, 4.7e-3))
    nominal = budget.read_mim(folder, "nom", 1)
    assert (nominal.area_farad, nominal.dw_um) == pytest.approx((2e-15, 0.15))


@pytest.mark.parametrize("word, value", [("10.49f", 10.49e-15), ("1e-15", 1e-15), ("83.23fF", 83.23e-15),
                                         ("2.2", 2.2), ("1Meg", 1e6), ("3m", 3e-3)])
def test_spice_numbers(word, value):
    assert budget.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["", "f", "1.2.3", "2,5f", "1e", "{w*2}", "10x"])
def test_spice_number_fails_on_garbled_words(word):
    with pytest.raises(budget.BadInput):
        budget.spice_number(word)


# ----------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("build", [
    lambda: budget.Array((1, 2), (0.0,), 1, 0.0),
    lambda: budget.Array((1, 2), (0.0, 0.0), 1, None),
    lambda: budget.Array((1, 0), (0.0, 0.0), 1, 0.0),
    lambda: budget.Array((1, 2.5), (0.0, 0.0), 1, 0.0),
    lambda: budget.Array((1, 2), (0.0, float("nan")), 1, 0.0),
    lambda: budget.Switches(None, (1.0, 1.0)),
    lambda: budget.Switches(1.0, (1.0, 0.0)),
    lambda: budget.Switches(1.0, ()),
    lambda: budget.Mim(2e-15, None, 4.7e-3),
    lambda: budget.Mim(2e-15, 0.15, "n/a"),
])
def test_missing_or_garbled_inputs_fail(build):
    with pytest.raises(budget.BadInput):
        build()


@pytest.mark.parametrize("noise", [{}, {"fast": [], "quiet": [0.05]}, {"fast": [None], "quiet": [0.05]},
                                   {"fast": [-0.1], "quiet": [0.05]}])
def test_missing_comparator_noise_fails(noise):
    with pytest.raises(budget.BadInput):
        budget.comparator_lsb(noise, 1.0)


def test_driver_count_must_match_the_bits():
    with pytest.raises(budget.BadInput, match="8 driver resistances for 9 bits"):
        budget.top_plate_noise(ideal_array(), 10e-15, switches(8), KELVIN)


# ----------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------

HEADER = """* tt
.param corner_factor=1
.include /kit/continuous/parameters_cap_nom.spice
.include /kit/continuous/models_global.spice
.temp 27
"""


def test_header_names_the_kit_folder_and_cap_corner():
    assert budget_bench.header_kit(HEADER) == (Path("/kit/continuous"), "nom", 1.0)


@pytest.mark.parametrize("header", [
    HEADER.replace(".include /kit/continuous/parameters_cap_nom.spice\n", ""),
    HEADER.replace(".param corner_factor=1\n", ""),
    HEADER.replace("/kit/continuous/models_global", "/elsewhere/models_global"),
])
def test_header_without_the_kit_fails(header):
    with pytest.raises(budget.BadInput):
        budget_bench.header_kit(header)


# ----------------------------------------------------------------------
# Coupling of the drawn routes
# ----------------------------------------------------------------------

def coupled_array(couplings):
    return budget.Array(units=(1, 2, 4, 8), top_to_bottom=couplings, dummy_units=1, top_to_ground=0.0)


def test_coupling_in_proportion_to_the_units_is_no_error():
    array = coupled_array(tuple(0.05e-15 * 2 ** bit for bit in range(4)))
    assert budget.coupling_error_lsb(array, 5e-15) == pytest.approx(0.0, abs=1e-12)


def test_coupling_error_is_the_rest_over_one_unit():
    # 1.5 fF over 15 units is 0.1 fF a unit, so b0's share is 0.1 fF and
    # its 0.35 fF is 0.25 fF, or 0.05 of a 5 fF unit, too high.
    array = coupled_array((0.35e-15, 0.2e-15, 0.4e-15, 0.55e-15))
    assert budget.coupling_error_lsb(array, 5e-15) == pytest.approx(0.05)
    assert budget.coupling_error_lsb(array, 2.5e-15) == pytest.approx(0.1)


@pytest.mark.parametrize("couplings, expected", [
    ((0.6e-15, 0.2e-15, 0.4e-15, 0.8e-15), 7 / 15),   # b0 high by 0.6 - 2/15 fF
    ((0.0, 0.2e-15, 0.4e-15, 1.4e-15), 5 / 15),       # b3 high by 1.4 - 16/15 fF
])
def test_coupling_error_takes_the_worst_bit_at_either_end(couplings, expected):
    assert budget.coupling_error_lsb(coupled_array(couplings), 1e-15) == pytest.approx(expected)


def test_check_coupling_fails_over_the_limit():
    array = coupled_array((0.35e-15, 0.2e-15, 0.4e-15, 0.55e-15))
    assert budget.check_coupling(array, 5e-15, limit=0.06) == pytest.approx(0.05)
    with pytest.raises(budget.BadInput, match="not proportional"):
        budget.check_coupling(array, 5e-15, limit=0.04)


def test_coupling_needs_a_unit():
    with pytest.raises(budget.BadInput):
        budget.coupling_error_lsb(coupled_array((0.0, 0.0, 0.0, 0.0)), 0.0)
