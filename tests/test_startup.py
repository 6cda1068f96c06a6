# ======================================================================
# test_startup.py  Code figures of the start-up bench
# ======================================================================

import numpy as np
import pytest

from bentar import startup_bench
from bentar.figures import BadInput, LSB_V


def test_ideal_codes_of_known_inputs():
    assert startup_bench.ideal_code(0.0) == 512
    assert startup_bench.ideal_code(-LSB_V / 2) == 511
    assert startup_bench.ideal_code(0.2416) == 615
    assert startup_bench.ideal_code(-1.3) == 0
    assert startup_bench.ideal_code(1.3) == 1023


@pytest.mark.parametrize("first, third", [(620, 622), (622, 620)])
def test_code_figures_in_either_order(first, third):
    difference, error = startup_bench.code_figures(first, third, 0.2416)
    assert difference == 2
    assert error == abs(third - 615)


@pytest.mark.parametrize("first, third", [(620.5, 622), (float("nan"), 622), (622, 1024)])
def test_garbled_codes_fail(first, third):
    with pytest.raises(BadInput):
        startup_bench.code_figures(first, third, 0.2416)


def record(falls=(2.0, 3.0, 4.0), codes=(600, 601, 602), releases=(1.0,)):
    time = np.linspace(0, 5, 5001)
    valid = np.zeros_like(time)
    for fall in falls:
        valid[(time > fall - 0.1) & (time <= fall)] = 1.8
    reset = np.zeros_like(time)
    for release in releases:
        reset[time > release] = 1.8
        reset[(time > release - 0.2) & (time <= release)] = 0.0
    code = np.full_like(time, 500.0)
    for fall, value in zip(falls, codes):
        code[time > fall - 0.5] = value
    return {"time": time, "v(code)": code, "v(valid)": valid, "v(dvdd)": np.full_like(time, 1.8),
            "v(rst_n)": reset, "v(vinp_s)": 0.6 + time * 0.01, "v(vinn_s)": 0.6 - time * 0.01}


def test_record_reads_release_input_and_codes():
    release, volt, read = startup_bench.converter_record(record())
    assert release == pytest.approx(1.0, abs=2e-3)
    assert volt == pytest.approx(0.02, abs=1e-4)
    assert list(read) == [600, 601, 602]


@pytest.mark.parametrize("change", [{"falls": (2.0, 3.0)}, {"releases": (0.5, 1.0)}])
def test_record_with_a_missing_edge_fails(change):
    with pytest.raises(BadInput):
        startup_bench.converter_record(record(**change))


def test_record_without_a_vector_fails():
    waves = record()
    del waves["v(valid)"]
    with pytest.raises(BadInput):
        startup_bench.converter_record(waves)
