# ======================================================================
# test_sine_record.py  Reading the shards of the transistor sine record
# ======================================================================

import importlib.util
import sys

import numpy as np
import pytest

from bentar.ngspice import ROOT

SPEC = importlib.util.spec_from_file_location("sine_record", ROOT / "records" / "sine_record.py")
sine_record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sine_record)

RECORD = 128


def codes():
    phase = 2 * np.pi * 63 * np.arange(RECORD) / RECORD
    return np.floor(512 + 0.891 * 512 * np.sin(phase + 0.1))


def write_shards(folder, corner="tt", skip=None, garble=None):
    for shard in range(sine_record.SHARDS):
        if shard == skip:
            continue
        run = folder / "spec" / "sine_shard" / f"{corner}_shard_{shard:.1f}"
        run.mkdir(parents=True)
        lines = [f"code{index + 1} = {code:.6e}" for index, code in enumerate(codes()[16 * shard:16 * shard + 16])]
        lines.append(f"shard_index = {shard:.6e}")
        if shard == garble:
            lines[9] = "code10 = 5.120000e+0x"
        (run / "run.log").write_text("\n".join(lines) + "\n")


def read(folder, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["sine_record.py", "--read", "--corner", "tt", "--out", str(folder)])
    status = sine_record.main()
    return status, capsys.readouterr()


def test_complete_record_prints_its_figures(tmp_path, monkeypatch, capsys):
    write_shards(tmp_path)
    status, output = read(tmp_path, monkeypatch, capsys)
    assert status == 0
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    assert float(figures["sndr_db"]) == pytest.approx(60.6, abs=0.1)
    assert np.loadtxt(tmp_path / "codes.txt") == pytest.approx(codes())


@pytest.mark.parametrize("damage", [{"skip": 5}, {"garble": 3}, {"corner": "ss_cold"}])
def test_missing_or_garbled_shard_is_refused(tmp_path, monkeypatch, capsys, damage):
    write_shards(tmp_path, **damage)
    status, output = read(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "sine_record:" in output.err
    assert "sndr_db" not in output.out
    assert not (tmp_path / "codes.txt").exists()
