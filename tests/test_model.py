# ======================================================================
# test_model.py  Known answers of the real-number model
# ======================================================================

import math
import re
import subprocess

import numpy as np
import pytest

from bentar import model_bench, spectrum
from bentar.figures import LSB_V
from bentar.ngspice import ROOT

NOMINAL = ROOT / "tests" / "cases" / "model_parameters_nominal.txt"
LEVELS  = (-0.9775, -0.8033, -0.4622, -0.0202, 0.2416, 0.5738, 0.7379, 1.0122)


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model_bench.compile_model(tmp_path_factory.mktemp("model"))


def nominal():
    return [(name, float(value)) for name, value in
            re.findall(r"^(\w+) = (\S+)$", NOMINAL.read_text(), re.MULTILINE)]


def changed(values, **updates):
    table = []
    for name, value in values:
        for pattern, update in updates.items():
            if re.fullmatch(pattern, name):
                value = update(value)
        table.append((name, value))
    return table


def convert(program, folder, values, levels=LEVELS):
    parameters = folder / "parameters.txt"
    model_bench.write_parameters(parameters, values, "test")
    inputs = folder / "levels.txt"
    inputs.write_text("".join(f"{volt}\n" for volt in levels))
    codes = model_bench.run_model(folder, program, parameters, "levels", stimulus="levels", levels=inputs)
    return np.loadtxt(codes, dtype=int, ndmin=1)


def ideal(volt):
    return math.floor(volt / LSB_V) + 512


# ----------------------------------------------------------------------
# Static
# ----------------------------------------------------------------------

def test_nominal_parameters_give_ideal_codes(program, tmp_path):
    assert list(convert(program, tmp_path, nominal())) == [ideal(volt) for volt in LEVELS]


def test_smaller_steps_give_more_codes_per_volt(program, tmp_path):
    values = changed(nominal(), **{r"weight_[pn]\d_volt": lambda volt: 0.95 * volt})
    codes = convert(program, tmp_path, values, levels=(-1.0, 1.0))
    assert codes[1] - codes[0] == pytest.approx(2.0 / (0.95 * LSB_V), abs=1.5)


def test_offset_moves_the_codes_down(program, tmp_path):
    values = changed(nominal(), **{r"offset\d_volt": lambda volt: 5 * LSB_V})
    codes = convert(program, tmp_path, values, levels=(0.1, 0.5))
    assert list(codes) == [ideal(0.1) - 5, ideal(0.5) - 5]


def test_decisions_that_never_land_keep_the_latch(program, tmp_path):
    values = changed(nominal(), **{r"delay_fast_t0_s": lambda seconds: 40e-9})
    assert set(convert(program, tmp_path, values, levels=(-0.5, 0.5, 1.0))) == {0}


def test_full_scale_of_ideal_weights_is_vref():
    assert model_bench.full_scale(nominal()) == pytest.approx(1.2, rel=1e-9)


# ----------------------------------------------------------------------
# Dynamic
# ----------------------------------------------------------------------

def test_sine_near_nyquist_reads_ideal_sndr(program, tmp_path):
    parameters = tmp_path / "parameters.txt"
    model_bench.write_parameters(parameters, nominal(), "test")
    amplitude = 1.2 * 10 ** (-1 / 20)
    codes = model_bench.run_model(tmp_path, program, parameters, "sine", stimulus="sine",
                                  samples=1024, cycles=511, amplitude=amplitude)
    assert spectrum.analyse(spectrum.read_codes(codes, count=1024)).sndr_db == pytest.approx(60.96, abs=0.5)


def test_slow_switch_costs_sndr(program, tmp_path):
    values = nominal()
    table = dict(values)
    graded = [(name, 115.0 + 4000.0 * (table[f"switch_volt{name[len('switch_ohm'):]}"] / 1.2) ** 2)
              if name.startswith("switch_ohm") else (name, value) for name, value in values]
    parameters = tmp_path / "parameters.txt"
    model_bench.write_parameters(parameters, graded, "test")
    codes = model_bench.run_model(tmp_path, program, parameters, "sine", stimulus="sine",
                                  samples=1024, cycles=511, amplitude=1.0)
    assert spectrum.analyse(spectrum.read_codes(codes, count=1024)).sndr_db < 56


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("change", [{"track_s": None}, {"edges": 0}, {"track_s": 700e-9}])
def test_held_run_with_missing_or_impossible_settings_fails(held_program, tmp_path, change):
    settings = {name: value for name, value in dict(SINE, **change).items() if value is not None}
    parameters = tmp_path / "parameters.txt"
    model_bench.write_parameters(parameters, nominal(), "test")
    with pytest.raises(model_bench.SimulationFailed):
        model_bench.run_program(tmp_path, held_program, "held", parameters, held=tmp_path / "held.txt",
                                update_s=1e-9, **settings)


def test_parameter_out_of_order_fails(program, tmp_path):
    values = nominal()
    values[0], values[1] = values[1], values[0]
    with pytest.raises(model_bench.SimulationFailed):
        convert(program, tmp_path, values)


def test_short_parameter_file_fails(program, tmp_path):
    with pytest.raises(model_bench.SimulationFailed):
        convert(program, tmp_path, nominal()[:-3])


# ----------------------------------------------------------------------
# Held values
# ----------------------------------------------------------------------

SINE = {"sine_hz": 63e6 / 128, "amplitude_volt": 0.5, "common_volt": 0.6, "sine_degrees": 0.0,
        "first_edge_s": 395.5e-9, "edge_period_s": 5 / (16 * 63e6 / 128), "track_s": 375e-9, "edges": 16}
TAU_S = (1000.0 + 115.0) * 3.3e-12


@pytest.fixture(scope="module")
def held_program(tmp_path_factory):
    return model_bench.compile_model(tmp_path_factory.mktemp("held"), model_bench.HELD_SOURCES, "held")


def held(program, folder, values, **changes):
    parameters = folder / "parameters.txt"
    model_bench.write_parameters(parameters, values, "test")
    path = folder / "held.txt"
    settings = dict(SINE, **changes)
    model_bench.run_program(folder, program, "held", parameters, held=path, update_s=1e-9, **settings)
    return np.loadtxt(path, ndmin=2)


def expected_held(rise_s=0.0, fall_s=0.0, amplitude=SINE["amplitude_volt"]):
    """Held plates of a first-order track of the sine, each sampled late along its slope by the delay of its direction."""
    omega = 2 * np.pi * SINE["sine_hz"]
    times = SINE["first_edge_s"] + SINE["edge_period_s"] * np.arange(SINE["edges"])
    angle = omega * times + np.radians(SINE["sine_degrees"])
    source = amplitude * np.sin(angle)
    plate = amplitude / np.hypot(1, omega * TAU_S) * np.sin(angle - np.arctan(omega * TAU_S))
    ahead = source - plate
    positive = plate + np.where(ahead > 0, rise_s, fall_s) * ahead / TAU_S
    negative = -plate - np.where(-ahead > 0, rise_s, fall_s) * ahead / TAU_S
    return SINE["common_volt"] + positive, SINE["common_volt"] + negative


def test_held_values_lag_the_sine_by_the_time_constant(held_program, tmp_path):
    pairs = held(held_program, tmp_path, nominal())
    positive, negative = expected_held()
    assert pairs[:, 0] == pytest.approx(positive, abs=2e-6)
    assert pairs[:, 1] == pytest.approx(negative, abs=2e-6)
    assert np.ptp(positive - expected_held(TAU_S, TAU_S)[0]) > 0.01


def test_sample_delay_follows_the_direction_of_the_input(held_program, tmp_path):
    pairs = held(held_program, tmp_path, changed(nominal(), **{r"sample_delay_rise\d+_s": lambda _: TAU_S / 2}))
    positive, negative = expected_held(rise_s=TAU_S / 2)
    lagging = expected_held()[0]
    assert 4 <= np.sum(np.abs(positive - lagging) > 1e-3) <= 12
    assert pairs[:, 0] == pytest.approx(positive, abs=2e-6)
    assert pairs[:, 1] == pytest.approx(negative, abs=2e-6)


def test_sample_delay_follows_the_plate(held_program, tmp_path):
    # Only levels above mid-scale are late, so only the samples there move.
    upper = "|".join(str(level) for level in range(7, 13))
    pairs = held(held_program, tmp_path, changed(nominal(), **{rf"sample_delay_(rise|fall)({upper})_s": lambda _: TAU_S}))
    prompt, lagging = expected_held(TAU_S, TAU_S)[0], expected_held()[0]
    high, low = lagging > 0.72, lagging < 0.58
    assert high.sum() >= 4 and low.sum() >= 4
    assert pairs[high, 0] == pytest.approx(prompt[high], abs=2e-6)
    assert pairs[low, 0] == pytest.approx(lagging[low], abs=2e-6)


def test_held_curve_extends_its_end_segments(held_program, tmp_path):
    # Level 12 held 10 mV high: the segment from level 11 carries on past 1.2 V.
    values = changed(nominal(), **{"held_p12_volt": lambda volt: volt + 0.01})
    pairs = held(held_program, tmp_path, values, amplitude_volt=0.64)
    plate = expected_held(amplitude=0.64)[0]
    assert plate.max() > 1.23
    assert pairs[:, 0] == pytest.approx(plate + 0.1 * np.clip(plate - 1.1, 0, None), abs=2e-6)


def test_held_curve_is_interpolated_between_levels(program, tmp_path):
    # held_p7 up by 8 LSB: 0.65 V on the positive side holds 4 LSB high,
    # and 0.75 V 4 LSB high as well, on the other segment.
    values = changed(nominal(), **{"held_p7_volt": lambda volt: volt + 8 * LSB_V})
    codes = convert(program, tmp_path, values, levels=(0.1, 0.3, -0.29))
    assert list(codes) == [ideal(0.1) + 4, ideal(0.3) + 4, ideal(-0.29)]


def test_held_curve_of_the_negative_side_lowers_the_code(program, tmp_path):
    values = changed(nominal(), **{r"held_n\d+_volt": lambda volt: volt + 3 * LSB_V})
    assert list(convert(program, tmp_path, values, levels=(0.1, -0.5))) == [ideal(0.1) - 3, ideal(-0.5) - 3]
