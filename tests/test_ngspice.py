# ======================================================================
# test_ngspice.py  Tests of the deck reader for command benches
# ======================================================================

import pytest

from bentar import ngspice
from bentar.figures import BadInput

CELLS = ("comparator",)


def write(path, text):
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Includes
# ----------------------------------------------------------------------

def test_include_beside_the_file_is_read_in(tmp_path):
    write(tmp_path / "part.inc", "r1 a b 1k\n")
    deck = write(tmp_path / "deck.sp", "title\n.include part.inc\nc1 b 0 1p\n")
    assert ngspice.flatten(deck, CELLS).splitlines() == ["title", "r1 a b 1k", "c1 b 0 1p"]


def test_include_falls_back_to_the_project_root(tmp_path):
    deck = write(tmp_path / "deck.sp", "title\n.include benches/logic_supply.inc\n")
    assert ".param dvdd = {vdd}" in ngspice.flatten(deck, CELLS)


def test_listed_cell_files_are_left_out(tmp_path):
    write(tmp_path / "comparator.spice", ".subckt comparator a b\n.ends\n")
    write(tmp_path / "other.spice", ".subckt other a b\n.ends\n")
    deck = write(tmp_path / "deck.sp", "title\n.include comparator.spice\n.include other.spice\n")
    text = ngspice.flatten(deck, CELLS)
    assert ".subckt other" in text
    assert "comparator" not in text


def test_root_is_replaced(tmp_path):
    deck = write(tmp_path / "deck.sp", 'title\n.model core d_cosim (simulation = "$ROOT/build/x.so")\n')
    assert f"{ngspice.ROOT}/build/x.so" in ngspice.flatten(deck, CELLS)


def test_missing_include_fails(tmp_path):
    deck = write(tmp_path / "deck.sp", "title\n.include nowhere.inc\n")
    with pytest.raises(BadInput):
        ngspice.flatten(deck, CELLS)


def test_include_of_itself_fails(tmp_path):
    deck = write(tmp_path / "deck.sp", "title\n.include deck.sp\n")
    with pytest.raises(BadInput):
        ngspice.flatten(deck, CELLS)
