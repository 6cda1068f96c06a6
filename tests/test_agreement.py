# ======================================================================
# test_agreement.py  Held values of the model against transistors
# ======================================================================

import numpy as np
import pytest

from bentar import agreement_bench
from bentar.figures import LSB_V, BadInput

SETTINGS = {"sine_hz": "4.9218750000e+05", "amplitude_volt": "5.3475056288e-01", "common_volt": "6.0000000000e-01",
            "sine_degrees": "-7.007765625e+01", "first_edge_s": "3.9550000000e-07",
            "edge_period_s": "6.3492063492e-07", "track_s": "3.7500000000e-07", "edges": "3.0000000000e+00"}
HELD = {"held_p0": "5.926827e-01", "held_n0": "6.044754e-01", "held_p1": "1.108611e+00",
        "held_n1": "9.916212e-02", "held_p2": "2.213392e-01", "held_n2": "9.823825e-01"}


def held_log(**changes):
    lines = dict(SETTINGS, **HELD)
    lines.update(changes)
    return "".join(f"{name:<20}=  {value}\n" for name, value in lines.items() if value is not None)


# ----------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------

def test_settings_and_held_pairs_are_read():
    settings, held = agreement_bench.held_settings(held_log())
    assert settings["sine_hz"] == 492187.5
    assert settings["edges"] == 3 and isinstance(settings["edges"], int)
    assert set(settings) == set(agreement_bench.SINE_SETTINGS)
    assert held.shape == (3, 2)
    assert held[1] == pytest.approx([1.108611, 0.09916212])


@pytest.mark.parametrize("change", [{"track_s": None}, {"held_n2": None}, {"held_p1": "nan"},
                                    {"edges": "2.5"}, {"edges": "0"}, {"first_edge_s": "soon"}])
def test_missing_or_garbled_run_fails(change):
    with pytest.raises(BadInput):
        agreement_bench.held_settings(held_log(**change))


# ----------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------

def test_model_pairs_are_read(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("5.9e-01 6.1e-01\n\n1.1e+00 1.0e-01\n")
    assert agreement_bench.read_held(path, 2) == pytest.approx(np.array([[0.59, 0.61], [1.1, 0.1]]))


@pytest.mark.parametrize("text", ["5.9e-01 6.1e-01\n", "5.9e-01 6.1e-01\n1.1e+00\n",
                                  "5.9e-01 6.1e-01\n1.1e+00 x\n", "5.9e-01 6.1e-01\n1 2 3\n"])
def test_short_or_garbled_model_pairs_fail(tmp_path, text):
    path = tmp_path / "held.txt"
    path.write_text(text)
    with pytest.raises(BadInput):
        agreement_bench.read_held(path, 2)


def test_missing_model_pairs_fail(tmp_path):
    with pytest.raises(BadInput):
        agreement_bench.read_held(tmp_path / "absent.txt", 2)


# ----------------------------------------------------------------------
# Difference
# ----------------------------------------------------------------------

def test_difference_is_taken_on_the_differential_value():
    transistors = np.array([[0.7, 0.5], [0.5, 0.7]])
    common = transistors + 0.01
    assert agreement_bench.held_difference(common, transistors) == pytest.approx(0.0, abs=1e-9)
    low_positive = transistors - [[0.3 * LSB_V, 0.0], [0.0, 0.0]]
    assert agreement_bench.held_difference(low_positive, transistors) == pytest.approx(0.3)
    high_negative = transistors + [[0.0, 0.0], [0.0, 0.3 * LSB_V]]
    assert agreement_bench.held_difference(high_negative, transistors) == pytest.approx(0.3)


def test_swapped_sides_are_seen():
    transistors = np.array([[0.7, 0.5]])
    assert agreement_bench.held_difference(transistors[:, ::-1], transistors) == pytest.approx(0.4 / LSB_V)


@pytest.mark.parametrize("errors", [(0.1, -0.2), (-0.2, 0.1)])
def test_difference_takes_the_worst_edge_in_either_order(errors):
    transistors = np.array([[0.7, 0.5], [0.4, 0.8]])
    model = transistors + np.array([[errors[0] * LSB_V, 0.0], [errors[1] * LSB_V, 0.0]])
    assert agreement_bench.held_difference(model, transistors) == pytest.approx(0.2)


@pytest.mark.parametrize("model", [np.zeros((2, 2)), np.zeros((3, 1)), np.zeros((0, 2)),
                                   np.array([[0.7, np.nan], [0.4, 0.8], [0.6, 0.6]])])
def test_mismatched_or_bad_pairs_fail(model):
    transistors = np.array([[0.7, 0.5], [0.4, 0.8], [0.6, 0.6]])
    if len(model) == 0:
        transistors = model
    with pytest.raises(BadInput):
        agreement_bench.held_difference(model, transistors)
