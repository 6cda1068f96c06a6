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

def test_parameter_out_of_order_fails(program, tmp_path):
    values = nominal()
    values[0], values[1] = values[1], values[0]
    with pytest.raises(model_bench.SimulationFailed):
        convert(program, tmp_path, values)


def test_short_parameter_file_fails(program, tmp_path):
    with pytest.raises(model_bench.SimulationFailed):
        convert(program, tmp_path, nominal()[:-3])
