"""Model bench tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_deck_header_keeps_the_corner_up_to_the_cell_file(tmp_path):
    header = model.deck_header(tmp_path, CASES / "column_deck.sp").read_text()
    assert ".temp 85\n" in header
    assert ".param vddd=1.32\n" in header
    assert "mos_ff" in header
    assert "cells.spice" not in header and "idle_pixel" not in header


@pytest.mark.parametrize("name", ["column_deck_without_cells.sp", "column_deck_without_temp.sp", "empty.txt"])
def test_deck_header_refuses(tmp_path, name):
    with pytest.raises(MeasureError):
        model.deck_header(tmp_path, CASES / name)


def test_whole_column_reads_in_amps():
    reads = model.whole_column(CASES / "column_log.txt")
    assert reads["dark"] == pytest.approx(4.36696e-6)
    assert reads["read50"] == pytest.approx(9.83367e-6)
    assert reads["read100"] == pytest.approx(14.857e-6)


@pytest.mark.parametrize("name", ["column_log_falling.txt", "column_log_missing.txt", "column_log_garbled.txt"])
def test_whole_column_refuses(name):
    with pytest.raises(MeasureError):
        model.whole_column(CASES / name)
