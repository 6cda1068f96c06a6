# ======================================================================
# test_figures.py  Tests of the figure reader and ngspice helpers
# ======================================================================

import pytest

from bentar import budget, codes, figures, ngspice


# ----------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------

def test_every_module_shares_one_lsb_and_one_error():
    assert figures.LSB_V == pytest.approx(2.34375e-3, rel=1e-12)
    assert figures.TOP_CODE == 1023
    assert budget.LSB_V is figures.LSB_V and codes.LSB_V is figures.LSB_V
    assert budget.BadInput is figures.BadInput is codes.BadInput


# ----------------------------------------------------------------------
# Every value
# ----------------------------------------------------------------------

def test_every_value_keeps_each_value_of_a_name_in_order():
    log = "noise_fast_lsb = 0.06\nNOISE_FAST_LSB = 0.07\nNote: x\nnoise_quiet_lsb = 0.05\n"
    values = figures.every_value(log)
    assert ngspice.required(values, "noise_fast_lsb") == [0.06, 0.07]
    assert ngspice.required(values, "noise_quiet_lsb") == [0.05]


def test_every_value_skips_measure_lines_with_more_after_the_value():
    values = figures.every_value("tstart = 1.5e-08 targ= 1.5e-08 trig= 0\n")
    assert "tstart" not in values


def test_a_figure_never_printed_fails():
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.required(figures.every_value("noise_fast_lsb = 0.06\n"), "noise_slow_lsb")


@pytest.mark.parametrize("word", ["nan", "failed", "1.2.3"])
def test_a_garbled_figure_fails(word):
    with pytest.raises(figures.BadInput):
        ngspice.required(figures.every_value(f"switch_ohm = {word}\n"), "switch_ohm")


# ----------------------------------------------------------------------
# Last value
# ----------------------------------------------------------------------

def test_last_value_of_a_name_counts():
    values = figures.last_values("code1 = 5.0e+02\ncode1 = 5.1e+02\ninput1 = -1e-3 extra\n")
    assert values == {"code1": 510.0, "input1": -1e-3}


def test_garbled_value_fails_only_where_asked():
    text = "code1 = 512\ntime = failed\ncode2 = failed\n"
    assert figures.last_values(text) == {"code1": 512.0}
    with pytest.raises(figures.BadInput, match="code2"):
        figures.last_values(text, strict=r"code\d+")


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(figures.BadInput, match="SIGNOFF_DIR"):
        ngspice.environment("SIGNOFF_DIR")


def test_deck_without_signoff_start_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(figures.BadInput, match="spiceinit"):
        ngspice.run_deck(tmp_path, "empty", "empty\n.end\n")
    assert not (tmp_path / "empty.sp").exists()


def test_error_lines_are_found():
    log = "Circuit: x\nError: unknown subckt: xdut\ndone\nWarning: timestep too small\n"
    assert ngspice.error_lines(log) == ["Error: unknown subckt: xdut", "Warning: timestep too small"]
    assert ngspice.error_lines("Circuit: x\nNo. of Data Rows : 51\n") == []


def test_preamble_includes_header_then_netlist():
    assert ngspice.preamble("title", "h.spice", "n.spice") == "title\n.include h.spice\n.include n.spice\n"
