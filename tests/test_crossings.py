"""Crossings tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
from crossings import CrossingError  # noqa: E402


# Figures

def test_figures_known_answer():
    text = (CASES / "crossings_log.txt").read_text()
    figures = crossings.read_figures(text, crossings.FIGURES["linearity"])
    assert figures == {
        "inl_pct": 1.00712,
        "balance_offset_mv": 4.8335,
        "xmrc_margin_v": 0.30061,
        "mref_margin_v": 0.12137,
        "gain_ua_per_100pa": 9.60149,
    }


def test_figures_take_the_last_line():
    figures = crossings.read_figures((CASES / "crossings_log.txt").read_text(), ["rc_at", "ia"])
    assert figures == {"rc_at": 0.30061, "ia": -2.0817e-06}


def test_figures_garbled_fails():
    with pytest.raises(CrossingError, match=r"line 4: pm_deg = '8g.84' is not a number"):
        crossings.read_figures((CASES / "crossings_log_garbled.txt").read_text(), crossings.FIGURES["stability"])


def test_figures_missing_fails():
    with pytest.raises(CrossingError, match="no figure pm_deg"):
        crossings.read_figures((CASES / "crossings_log_missing.txt").read_text(), crossings.FIGURES["stability"])


def test_figures_not_finite_fails():
    with pytest.raises(CrossingError, match="pm_deg is nan"):
        crossings.read_figures("pm_deg = nan\nugf_hz = 1e6\n", crossings.FIGURES["stability"])


def test_log_errors():
    found = crossings.log_errors((CASES / "crossings_log_failed.txt").read_text())
    assert len(found) == 3
    assert "failed!" in found[0] and found[1].startswith("Error: measure") and "Timestep too small" in found[2]
    assert crossings.log_errors((CASES / "crossings_log.txt").read_text()) == []


# Limits

def test_limits_from_the_rows():
    found = crossings.limits()
    assert [(limit.name, limit.high) for limit in found["linearity.inl_pct"]] == [("linearity", 2)]
    assert [(limit.name, limit.low) for limit in found["stability.pm_deg"]] == [("stability", 60)]
    assert [(limit.name, limit.high) for limit in found["noise.read_e"]] == [("read_noise", 60)]
    assert [(limit.name, limit.high) for limit in found["settling.error_pct"]] == [("settling", 0.5)]
    assert {limit.source for limit in found["level_shifter.switch_ok"]} == {"project row"}
    assert [(limit.low, limit.high) for limit in found["linearity.balance_offset_mv"]] == [(-10, 10)]


def test_judge_both_sides():
    window = crossings.Limit("balance", -10.0, 10.0, "design target")
    assert window.judge(9.9) and window.judge(-9.9)
    assert not window.judge(10.1) and not window.judge(-10.1)
    floor = crossings.Limit("stability", 60, None, "locked row")
    assert floor.judge(60) and not floor.judge(59.9)
    ceiling = crossings.Limit("settling", None, 0.5, "locked row")
    assert ceiling.judge(0.5) and not ceiling.judge(0.51)
    assert floor.text() == "at least 60" and ceiling.text() == "at most 0.5" and window.text() == "-10 to 10"


# Passives swap

def test_swap_to_bcs_and_back():
    deck = (CASES / "crossings_deck.sp").read_text()
    swapped = crossings.swap_passives(deck)
    assert crossings.passive_corners(deck) == {"RES": "wcs", "CAP": "wcs"}
    assert crossings.passive_corners(swapped) == {"RES": "bcs", "CAP": "bcs"}
    assert crossings.check_rewrite(deck, swapped) == ["res_wcs -> res_bcs", "cap_wcs -> cap_bcs"]
    assert "hbt_wcs" in swapped and "mos_ss" in swapped
    assert crossings.swap_passives(swapped) == deck


def test_rewrite_with_another_change_fails():
    deck = (CASES / "crossings_deck.sp").read_text()
    swapped = crossings.swap_passives(deck).replace(".param vdd=3.0", ".param vdd=3.6")
    with pytest.raises(CrossingError, match="line 11 changed beyond a passive corner swap"):
        crossings.check_rewrite(deck, swapped)


def test_rewrite_of_one_section_fails():
    deck = (CASES / "crossings_deck.sp").read_text()
    half = deck.replace("cornerRES.lib res_wcs", "cornerRES.lib res_bcs")
    with pytest.raises(CrossingError, match="not the cornerRES and cornerCAP lines"):
        crossings.check_rewrite(deck, half)


def test_rewrite_to_the_same_corner_fails():
    deck = (CASES / "crossings_deck.sp").read_text()
    moved = deck.replace("res_wcs", "res_typ")
    with pytest.raises(CrossingError, match="line 4 changed"):
        crossings.check_rewrite(deck, moved)


def test_deck_without_cap_fails():
    deck = (CASES / "crossings_deck.sp").read_text()
    without = "\n".join(line for line in deck.split("\n") if "cornerCAP" not in line)
    with pytest.raises(CrossingError, match="found \\['RES'\\]"):
        crossings.swap_passives(without)


def test_rerun_refuses_a_folder_without_a_deck(tmp_path):
    with pytest.raises(CrossingError, match="no deck"):
        crossings.rerun(tmp_path, "stability")


def test_deck_conditions():
    deck = (CASES / "crossings_deck.sp").read_text()
    assert crossings.deck_conditions(deck) == "ss, -20 C, 3.0 V, 1.08 V, res wcs, cap wcs"
    later = deck.replace(".include cells.spice", ".include cells.spice\n.param vdd=3.6")
    assert crossings.deck_conditions(crossings.swap_passives(later)) == "ss, -20 C, 3.6 V, 1.08 V, res bcs, cap bcs"
    with pytest.raises(CrossingError, match="cannot read"):
        crossings.deck_conditions(deck.replace(".temp -20", ""))
