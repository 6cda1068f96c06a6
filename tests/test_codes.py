# ======================================================================
# test_codes.py  Tests of the converter bench figures
# ======================================================================

import numpy as np
import pytest

from bentar import codes

LSB = codes.LSB_V


def ideal_codes(inputs, gain=1.0, offset_lsb=0.0):
    return np.floor(np.asarray(inputs) / LSB * gain + offset_lsb) + 512


# ----------------------------------------------------------------------
# Code error
# ----------------------------------------------------------------------

def test_code_error_of_a_straight_line_is_zero():
    inputs = np.array([-3, -1, 1, 3]) * 10 * LSB
    assert codes.code_error(inputs, [482, 502, 522, 542]) == pytest.approx(0, abs=1e-9)


def test_code_error_of_one_displaced_code_has_its_known_residue():
    # With inputs at -3, -1, 1, 3 a point at +-1 has leverage 0.3, so a
    # displacement of 2 codes leaves exactly 1.4 LSB against the fitted line.
    inputs = np.array([-3, -1, 1, 3]) * 10 * LSB
    assert codes.code_error(inputs, [482, 504, 522, 542]) == pytest.approx(1.4, abs=1e-9)
    assert codes.code_error(inputs, [482, 500, 522, 542]) == pytest.approx(1.4, abs=1e-9)


def test_code_error_ignores_offset_and_gain():
    inputs = np.linspace(-1.0, 1.0, 8)
    shifted = 600 + 0.5 * (inputs / LSB)
    assert codes.code_error(inputs, np.round(shifted)) <= 0.5


@pytest.mark.parametrize("saturated", [0, 1023])
def test_code_error_fails_on_a_saturated_code(saturated):
    inputs = np.linspace(-0.9, 0.9, 8)
    values = ideal_codes(inputs)
    values[0 if saturated == 0 else -1] = saturated
    with pytest.raises(codes.BadInput):
        codes.code_error(inputs, values)


# ----------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------

@pytest.mark.parametrize("shift", [5, -7])
def test_offset_keeps_its_sign_and_size(shift):
    inputs = np.array([-0.15, 0.0, 0.15])
    found = codes.offset(inputs, ideal_codes(inputs, offset_lsb=shift))
    assert found == pytest.approx(shift, abs=0.6)


def test_offset_is_input_referred():
    # Half the gain doubles the input-referred size of a 4-code shift.
    inputs = np.array([-0.15, 0.0, 0.15])
    found = codes.offset(inputs, np.floor(inputs / LSB * 0.5) + 512 + 4)
    assert found == pytest.approx(8, abs=1.2)


def test_offset_fails_on_codes_that_are_not_monotonic():
    with pytest.raises(codes.BadInput):
        codes.offset([-0.15, 0.0, 0.15], [450, 520, 515])


# ----------------------------------------------------------------------
# Code shift
# ----------------------------------------------------------------------

def test_code_shift_picks_the_worst_in_either_order():
    assert codes.code_shift([512, 940], [513, 937]) == 3
    assert codes.code_shift([940, 512], [937, 513]) == 3
    assert codes.code_shift([512, 940], [510, 941]) == 2


def test_code_shift_needs_pairs():
    with pytest.raises(codes.BadInput):
        codes.code_shift([512, 940], [513])


# ----------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------

def log_of(inputs, values):
    lines = [f"input{index}            =  {value:.6e}" for index, value in enumerate(inputs, 1)]
    lines += [f"code{index}             =  {value:.6e}" for index, value in enumerate(values, 1)]
    return "\n".join(lines)


def test_post_reads_a_log():
    inputs = np.linspace(-0.9, 0.9, 8)
    figures = codes.post("code_error", log_of(inputs, ideal_codes(inputs)))
    assert figures["code_error_lsb"] < 1


def test_post_fails_on_a_missing_code():
    inputs = np.linspace(-0.9, 0.9, 8)
    text = log_of(inputs, ideal_codes(inputs)).replace("code5 ", "other5 ")
    with pytest.raises(codes.BadInput, match="code5"):
        codes.post("code_error", text)


def test_post_fails_on_a_garbled_code():
    inputs = np.linspace(-0.9, 0.9, 8)
    text = log_of(inputs, ideal_codes(inputs)) + "\ncode3 = failed"
    with pytest.raises(codes.BadInput):
        codes.post("code_error", text)


def test_post_fails_on_an_unknown_figure():
    with pytest.raises(codes.BadInput):
        codes.post("noise", "")


def test_main_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert codes.main(["code_error"]) == 1
