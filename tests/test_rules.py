# ----------------------------------------------------------------------
# test_rules.py    tie reach and wide-metal spacing on small shapes
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402


def cell_with(shapes):
    """A layout holding one cell with boxes given as (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("test")
    for name, *box in shapes:
        layer = layout.layer(*rules.LAYERS[name])
        cell.shapes(layer).insert(db.DBox(*box))
    return layout, cell


def tie(x, y, size=1.0):
    return [("Activ", x, y, x + size, y + size), ("pSD", x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1),
            ("Cont", x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def count(layout, cell, rule):
    rows, _ = rules.measure(layout, cell)
    return {row[0]: row[1] for row in rows}[rule]


# ======================================================================
# LU.b
# ======================================================================

def test_nplus_within_reach_passes():
    layout, cell = cell_with(tie(0, 0) + [("Activ", 10, 0, 12, 2)])
    assert count(layout, cell, "LU.b") == 0


def test_nplus_beyond_reach_fails():
    layout, cell = cell_with(tie(0, 0) + [("Activ", 25, 0, 27, 2)])
    assert count(layout, cell, "LU.b") == 1


def test_every_part_of_a_long_nplus_counts():
    # starts at 15 um and ends at 25 um: the kit's deck would pass it, the rule as written does not
    layout, cell = cell_with(tie(0, 0) + [("Activ", 15, 0, 25, 1)])
    assert count(layout, cell, "LU.b") == 1
    outside = rules.latchup(layout, cell)
    assert outside.bbox().left * layout.dbu == pytest.approx(21.0, abs=0.05)


def test_reach_is_a_distance_not_a_box():
    # 15 um along each axis is 21.2 um away, inside a 20 um square but outside the circle
    layout, cell = cell_with(tie(0, 0) + [("Activ", 15.9, 15.9, 16.5, 16.5)])
    assert count(layout, cell, "LU.b") == 1


def test_well_and_tie_without_contact():
    # N+ inside NWell is a well tap, not counted; an uncontacted p+ area is no tie
    inside = [("NWell", 20, -2, 40, 4), ("Activ", 25, 0, 27, 2)]
    layout, cell = cell_with(tie(0, 0) + inside)
    assert count(layout, cell, "LU.b") == 0
    bare = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1), ("Activ", 5, 0, 6, 1)]
    layout, cell = cell_with(bare)
    assert count(layout, cell, "LU.b") == 1


# ======================================================================
# Wide-line spacing
# ======================================================================

def lines(layer, width, run, gap, second_width=None):
    second = width if second_width is None else second_width
    return [(layer, 0, 0, run, width), (layer, 0, width + gap, run, width + gap + second)]


@pytest.mark.parametrize("gap, expected", [(0.20, 1), (0.22, 0), (0.25, 0)])
def test_metal1_wide_line(gap, expected):
    layout, cell = cell_with(lines("Metal1", 0.5, 5.0, gap))
    assert count(layout, cell, "M1.e") == expected


def test_metal1_narrow_lines_and_short_run_pass():
    layout, cell = cell_with(lines("Metal1", 0.25, 5.0, 0.19))
    assert count(layout, cell, "M1.e") == 0
    layout, cell = cell_with(lines("Metal1", 0.5, 0.8, 0.19))
    assert count(layout, cell, "M1.e") == 0


def test_one_wide_line_is_enough():
    layout, cell = cell_with(lines("Metal1", 0.5, 5.0, 0.2, second_width=0.2))
    assert count(layout, cell, "M1.e") == 1


@pytest.mark.parametrize("gap, expected", [(0.5, 1), (0.6, 0)])
def test_metal1_very_wide_line(gap, expected):
    layout, cell = cell_with(lines("Metal1", 12.0, 12.0, gap))
    assert count(layout, cell, "M1.f") == expected


@pytest.mark.parametrize("layer, rule", [("Metal2", "M2.e"), ("Metal3", "M3.e"), ("Metal5", "M5.e")])
def test_upper_metals(layer, rule):
    layout, cell = cell_with(lines(layer, 0.5, 5.0, 0.23))
    assert count(layout, cell, rule) == 1
    layout, cell = cell_with(lines(layer, 0.5, 5.0, 0.24))
    assert count(layout, cell, rule) == 0
    # 0.39 um is not wider than 0.39 um
    layout, cell = cell_with(lines(layer, 0.39, 5.0, 0.23))
    assert count(layout, cell, rule) == 0


@pytest.mark.parametrize("run, gap, expected", [(60.0, 4.0, 1), (60.0, 5.0, 0), (40.0, 4.0, 0)])
def test_topmetal2(run, gap, expected):
    layout, cell = cell_with(lines("TopMetal2", 6.0, run, gap))
    assert count(layout, cell, "TM2.bR") == expected


@pytest.mark.parametrize("order", [(0.20, 0.21), (0.21, 0.20)])
def test_closest_is_reported_in_either_order(order):
    first, second = order
    shapes = lines("Metal1", 0.5, 5.0, first) + [("Metal1", 10, 0, 15, 0.5), ("Metal1", 10, 0.5 + second, 15, 1.0 + second)]
    layout, cell = cell_with(shapes)
    rows, _ = rules.measure(layout, cell)
    row = next(row for row in rows if row[0] == "M1.e")
    assert row[1] == 2
    assert row[2] == pytest.approx(0.20, abs=1e-6)


# ======================================================================
# Command
# ======================================================================

def test_command_fails_on_a_violation(tmp_path):
    layout, cell = cell_with(lines("Metal1", 0.5, 5.0, 0.2))
    path = tmp_path / "bad.gds"
    layout.write(str(path))
    assert rules.main([str(path)]) == 1


def test_command_passes_a_clean_cell(tmp_path):
    layout, cell = cell_with(tie(0, 0) + [("Activ", 5, 0, 6, 1)] + lines("Metal1", 0.5, 5.0, 0.3))
    path = tmp_path / "good.gds"
    layout.write(str(path))
    assert rules.main([str(path)]) == 0


def test_missing_or_garbled_layout_is_an_error(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert rules.main([str(garbled)]) == 2
    layout, cell = cell_with(lines("Metal1", 0.5, 5.0, 0.3))
    path = tmp_path / "one.gds"
    layout.write(str(path))
    assert rules.main([str(path), "--cell", "other"]) == 2
    assert "no cell other" in capsys.readouterr().err
