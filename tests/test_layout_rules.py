"""Tests of the layout rule script on small hand-drawn cases."""

import os
import sys

import klayout.db as klayout_db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import layout_rules  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), **layout_rules.METALS}


def build(case, folder):
    """Write a case's rectangles (layer x1 y1 x2 y2, in um) to a GDS of one cell."""
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    with open(os.path.join(CASES, case)) as lines:
        for line in lines:
            if not line.strip() or line.startswith("#"):
                continue
            name, *numbers = line.split()
            x1, y1, x2, y2 = (float(value) for value in numbers)
            index = layout.layer(*LAYERS[name])
            cell.shapes(index).insert(klayout_db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, case.replace(".txt", ".gds"))
    layout.write(path)
    return path


def counts(case, folder):
    _, results, _ = layout_rules.check(build(case, folder))
    return {rule: len(places) for rule, places in results.items() if places}


def test_tie_within_reach_passes(tmp_path):
    assert counts("layout_tie_pass.txt", tmp_path) == {}


def test_tie_beyond_reach_fails(tmp_path):
    assert counts("layout_tie_fail.txt", tmp_path) == {"LU.b": 1}


def test_n_area_in_well_is_exempt(tmp_path):
    assert counts("layout_tie_well.txt", tmp_path) == {}


# Each case breaks its rule on the left pair only, where it is closer than the rule by a little,
# and meets it on the right pair, where it is wider by a little.
@pytest.mark.parametrize("case, rule, left_below_um", [
    ("layout_m1e.txt", "M1.e", 1.0),
    ("layout_m2e.txt", "M2.e", 1.0),
    ("layout_m1f.txt", "M1.f", 20.0),
    ("layout_tm2.txt", "TM2.bR", 20.0),
])
def test_wide_spacing_caught_on_the_near_pair_only(tmp_path, case, rule, left_below_um):
    _, results, dbu = layout_rules.check(build(case, tmp_path))
    assert len(results[rule]) == 1
    assert results[rule][0].left * dbu < left_below_um
    assert not any(results[other] for other in results if other != rule)


def test_metal1_narrow_or_short_run_is_exempt(tmp_path):
    assert counts("layout_m1e_exempt.txt", tmp_path) == {}


def test_command_prints_total(tmp_path, capsys):
    paths = [build(case, tmp_path) for case in ("layout_tie_fail.txt", "layout_m1e.txt")]
    assert layout_rules.main(paths) == 0
    assert "violations = 2" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a GDS stream\n" * 4)
    assert layout_rules.main([str(path)]) == 2


def test_empty_cell_fails(tmp_path):
    layout = klayout_db.Layout()
    layout.create_cell("empty")
    path = str(tmp_path / "empty.gds")
    layout.write(path)
    assert layout_rules.main([path]) == 2
