# ======================================================================
# test_spectrum.py  Tests of SNDR, SFDR and ENOB
# ======================================================================

import math

import numpy as np
import pytest

from bentar import spectrum

SAMPLES = 4096


def quantised(amplitude, cycles, harmonics=()):
    """Ideal 10-bit codes of a sine about mid-scale, with (order, dBc) harmonics added before quantising."""
    phase = 2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES
    signal = 512 + amplitude * np.sin(phase)
    for order, dbc in harmonics:
        signal += amplitude * 10 ** (dbc / 20) * np.sin(order * phase)
    return np.clip(np.floor(signal), 0, 1023)


def write_codes(path, codes):
    path.write_text("".join(f"{int(code)}\n" for code in codes))
    return path


# ----------------------------------------------------------------------
# Known signals
# ----------------------------------------------------------------------

def test_ideal_quantiser_of_a_full_scale_sine():
    result = spectrum.analyse(quantised(511.999, 2047))
    assert result.signal_bin == 2047
    assert result.sndr_db == pytest.approx(61.96, abs=0.2)
    assert result.enob == pytest.approx(10.0, abs=0.04)
    assert result.power_dbfs[2047] == pytest.approx(0.0, abs=0.01)
    assert len(result.power_dbfs) == SAMPLES // 2 + 1


def test_known_harmonic_sets_sndr_and_sfdr():
    amplitude = 460.8
    result = spectrum.analyse(quantised(amplitude, 127, [(3, -50)]))
    signal = amplitude ** 2 / 2
    expected = 10 * math.log10(signal / (signal * 1e-5 + 1 / 12))
    assert result.signal_bin == 127
    assert result.sndr_db == pytest.approx(expected, abs=0.2)
    assert result.sfdr_db == pytest.approx(50.0, abs=0.2)


@pytest.mark.parametrize("harmonics", [[(2, -50), (3, -60)], [(2, -60), (3, -50)]])
def test_sfdr_takes_the_largest_spur_in_either_order(harmonics):
    assert spectrum.analyse(quantised(400.0, 127, harmonics)).sfdr_db == pytest.approx(50.0, abs=0.2)


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def test_record_is_read_and_analysed(tmp_path, capsys):
    path = write_codes(tmp_path / "codes.txt", quantised(511.999, 2047))
    assert len(spectrum.read_codes(path, count=SAMPLES)) == SAMPLES
    assert spectrum.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["sndr_db", "sfdr_db", "enob"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(61.96, abs=0.2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.BadInput):
        spectrum.read_codes(tmp_path / "absent.txt")
    assert spectrum.main([str(tmp_path / "absent.txt")]) == 1


def test_short_record_fails(tmp_path):
    path = write_codes(tmp_path / "codes.txt", quantised(511.999, 2047)[:SAMPLES - 1])
    with pytest.raises(spectrum.BadInput, match="not 4096"):
        spectrum.read_codes(path, count=SAMPLES)
    with pytest.raises(spectrum.BadInput, match="fewer than"):
        spectrum.read_codes(write_codes(tmp_path / "few.txt", [512] * 10))


@pytest.mark.parametrize("line", ["1024", "-1", "51 2", "5.12e2", "nan", "code"])
def test_garbled_or_out_of_range_code_fails(tmp_path, line):
    path = tmp_path / "codes.txt"
    path.write_text("512\n" * 100 + line + "\n" + "512\n" * 100)
    with pytest.raises(spectrum.BadInput, match="line 101"):
        spectrum.read_codes(path)


# ----------------------------------------------------------------------
# Shards
# ----------------------------------------------------------------------

RECORD = 128
SHARDS = 8


def shard_log(shard, codes, **changes):
    lines = {f"code{index}": f"{code:.6e}" for index, code in enumerate(codes, start=1)}
    lines["shard_index"] = f"{shard:.6e}"
    lines.update(changes)
    return "".join(f"{name:<20}=  {value}\n" for name, value in lines.items() if value is not None)


def shard_logs(codes):
    return [shard_log(shard, codes[16 * shard:16 * (shard + 1)]) for shard in range(SHARDS)]


def test_shards_join_in_order():
    codes = np.arange(RECORD) * 7 % 1024
    record = spectrum.record_from_shards(shard_logs(codes))
    assert list(record) == list(codes)


def test_record_of_shards_reads_an_ideal_quantiser():
    # The expected figure comes from a least-squares sine fit in time.
    phase = 2 * np.pi * 63 * np.arange(RECORD) / RECORD
    codes = np.floor(512 + 0.891 * 512 * np.sin(phase + 0.1))
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(RECORD)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residue = codes - basis @ fit
    expected = 10 * np.log10((fit[0] ** 2 + fit[1] ** 2) / 2 / np.mean(residue ** 2))
    result = spectrum.analyse(spectrum.record_from_shards(shard_logs(codes)))
    assert result.signal_bin == 63
    assert result.sndr_db == pytest.approx(expected, abs=0.01)


def test_swapped_shards_fail():
    logs = shard_logs(np.arange(RECORD) * 7 % 1024)
    logs[2], logs[3] = logs[3], logs[2]
    with pytest.raises(spectrum.BadInput, match="shard 2"):
        spectrum.record_from_shards(logs)


@pytest.mark.parametrize("change", [{"code16": None}, {"code3": "x"}, {"code5": "5.125e+02"},
                                    {"code7": "1.024e+03"}, {"shard_index": None}])
def test_missing_or_garbled_shard_fails(change):
    logs = shard_logs(np.arange(RECORD) * 7 % 1024)
    logs[4] = shard_log(4, np.arange(64, 80) * 7 % 1024, **change)
    with pytest.raises(spectrum.BadInput):
        spectrum.record_from_shards(logs)


def test_no_shard_fails():
    with pytest.raises(spectrum.BadInput):
        spectrum.record_from_shards([])
