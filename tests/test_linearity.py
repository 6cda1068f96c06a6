# ======================================================================
# test_linearity.py  Tests of code-density INL and DNL
# ======================================================================

import numpy as np
import pytest

from bentar import linearity

HITS = 100


def ramp(widths):
    """Codes of an ideal ramp over codes 1 .. 1022 whose code k spans widths[k] LSB, HITS samples an LSB.

    The ramp runs 2 LSB past each end of full scale."""
    edges = np.concatenate([[0.0], np.cumsum(widths[1:1023])])
    inputs = (np.arange(-2 * HITS, int(edges[-1] * HITS) + 2 * HITS) + 0.5) / HITS
    codes = np.searchsorted(edges, inputs, side="right")
    return np.clip(codes, 0, 1023)


def histogram(hits):
    """Codes with the given hits at each inner code and 200 at each end."""
    counts = np.concatenate([[200], hits, [200]])
    return np.repeat(np.arange(1024), counts)


# ----------------------------------------------------------------------
# Known ramps
# ----------------------------------------------------------------------

def test_ideal_ramp_has_no_error():
    result = linearity.code_density(ramp(np.ones(1024)))
    assert result.hits_per_code == pytest.approx(HITS)
    assert np.nanmax(np.abs(result.dnl)) < 1e-9 and np.nanmax(np.abs(result.inl)) < 1e-9
    assert np.isnan(result.dnl[0]) and np.isnan(result.dnl[1023])


def test_one_code_twice_as_wide_reads_plus_one():
    widths = np.ones(1024)
    widths[500] = 2
    result = linearity.code_density(ramp(widths))
    assert result.dnl[500] == pytest.approx(1.0, abs=0.002)
    others = np.delete(result.dnl[1:1023], 499)
    assert np.max(np.abs(others)) < 0.002
    assert result.dnl_lsb == pytest.approx(1.0, abs=0.002)
    assert result.inl_lsb == pytest.approx(0.51, abs=0.02)


@pytest.mark.parametrize("first, second, worst", [
    (+0.5, -0.7, -0.7),
    (-0.7, +0.5, -0.7),
    (+0.7, -0.5, +0.7),
    (-0.5, +0.7, +0.7),
])
def test_worst_dnl_keeps_its_sign_in_either_order(first, second, worst):
    hits = np.full(1022, HITS)
    hits[300 - 1] += round(first * HITS)
    hits[700 - 1] += round(second * HITS)
    result = linearity.code_density(histogram(hits))
    assert result.dnl[300] == pytest.approx(first, abs=0.002)
    assert result.dnl[700] == pytest.approx(second, abs=0.002)
    assert result.dnl_lsb == pytest.approx(worst, abs=0.002)


@pytest.mark.parametrize("first, second, worst", [
    (+0.5, -0.7, -0.7),
    (-0.7, +0.5, -0.7),
    (+0.7, -0.5, +0.7),
    (-0.5, +0.7, +0.7),
])
def test_worst_inl_keeps_its_sign_in_either_order(first, second, worst):
    # A transition moved by e LSB widens one code by e and narrows the next
    # by e, so the INL there is e and zero elsewhere.
    hits = np.full(1022, HITS)
    for code, error in ((300, first), (700, second)):
        hits[code - 1] += round(error * HITS)
        hits[code] -= round(error * HITS)
    result = linearity.code_density(histogram(hits))
    assert result.hits_per_code == HITS
    assert result.inl[300] == pytest.approx(first, abs=1e-9)
    assert result.inl[700] == pytest.approx(second, abs=1e-9)
    assert result.inl_lsb == pytest.approx(worst, abs=1e-9)
    assert np.max(np.abs(np.delete(result.inl[1:1023], [299, 699]))) < 1e-9


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def test_too_few_hits_fail():
    with pytest.raises(linearity.BadInput, match="hits per code"):
        linearity.code_density(histogram(np.full(1022, 15)))
    assert linearity.code_density(histogram(np.full(1022, 16))).hits_per_code == 16


def test_ramp_short_of_full_scale_fails():
    codes = ramp(np.ones(1024))
    with pytest.raises(linearity.BadInput, match="1023"):
        linearity.code_density(codes[codes < 1023])


@pytest.mark.parametrize("codes", [[], [0, 1.5, 1023], [0, 1024], [0, np.nan, 1023]])
def test_garbled_codes_fail(codes):
    with pytest.raises(linearity.BadInput):
        linearity.code_density(codes)


def test_record_file_is_read(tmp_path, capsys):
    widths = np.ones(1024)
    widths[500] = 2
    path = tmp_path / "ramp.txt"
    path.write_text("".join(f"{code}\n" for code in ramp(widths)))
    assert linearity.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[0].startswith("dnl_lsb = 0.99")
    path.write_text("512\n" * 20000 + "x\n")
    assert linearity.main([str(path)]) == 1
    assert linearity.main([str(tmp_path / "absent.txt")]) == 1
