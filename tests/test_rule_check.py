# Tests of the latch-up and wide-metal measurement
import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import draw  # noqa: E402
import rule_check  # noqa: E402

LAYERS = draw.layer_map()
TIE = [("Activ.drawing", (0, 0, 1, 1)), ("pSD.drawing", (-0.1, -0.1, 1.1, 1.1))]


def layout_file(folder, shapes, name="case"):
    """A GDS with one top cell holding the boxes, given as (kit layer, (x1, y1, x2, y2)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def distance(folder, shapes):
    layout, cell = rule_check.read(layout_file(folder, shapes))
    return rule_check.tie_distance(layout, cell, LAYERS)


def violations(folder, shapes):
    layout, cell = rule_check.read(layout_file(folder, shapes))
    return sum(count for _, count, _ in rule_check.wide_spacing(layout, cell, LAYERS))


def lines(layer, width, gap, run, neighbour=0.2):
    """A line of the width and a narrower neighbour beside it over the run."""
    return [(layer, (0, 0, width, run)), (layer, (width + gap, 0, width + gap + neighbour, run))]


# Distance to a substrate tie
def test_tie_distance_along_an_axis(tmp_path):
    print("N+ 10 to 12 um right of a tie ending at 1 um")
    found = distance(tmp_path, TIE + [("Activ.drawing", (10, 0, 12, 1))])
    assert found == pytest.approx(11.0, abs=0.02)


def test_tie_distance_on_a_diagonal(tmp_path):
    print("N+ corner at (6, 6) against a tie corner at (1, 1)")
    found = distance(tmp_path, TIE + [("Activ.drawing", (5, 5, 6, 6))])
    assert found == pytest.approx(5 * math.sqrt(2), abs=0.02)


@pytest.mark.parametrize("order", [(5, 15), (15, 5)])
def test_tie_distance_takes_the_worst_area(tmp_path, order):
    print(f"N+ areas ending at {order[0] + 1} and {order[1] + 1} um")
    areas = [("Activ.drawing", (start, 0, start + 1, 1)) for start in order]
    assert distance(tmp_path, TIE + areas) == pytest.approx(15.0, abs=0.02)


def test_tie_distance_skips_n_activ_in_a_well(tmp_path):
    print("a far N+ well tie inside NWell does not count")
    shapes = TIE + [("Activ.drawing", (4, 0, 5, 1)), ("Activ.drawing", (40, 0, 41, 1)), ("NWell.drawing", (39, -1, 42, 2))]
    assert distance(tmp_path, shapes) == pytest.approx(4.0, abs=0.02)


def test_tie_distance_without_a_tie_is_infinite(tmp_path):
    assert distance(tmp_path, [("Activ.drawing", (0, 0, 1, 1))]) == math.inf


@pytest.mark.parametrize("far, status", [(20.95, 0), (21.05, 1)])
def test_tie_distance_limit(tmp_path, far, status):
    print(f"N+ ends {far - 1:.2f} um from the tie")
    path = layout_file(tmp_path, TIE + [("Activ.drawing", (far - 1, 0, far, 1))])
    assert rule_check.main([str(path)]) == status


# Wide-metal spacing
def test_metal1_beside_a_wide_line(tmp_path):
    assert violations(tmp_path, lines("Metal1.drawing", 0.5, 0.20, 5)) == 1
    assert violations(tmp_path, lines("Metal1.drawing", 0.5, 0.22, 5)) == 0


def test_metal1_needs_a_wide_line_and_a_long_run(tmp_path):
    assert violations(tmp_path, lines("Metal1.drawing", 0.3, 0.20, 5)) == 0
    assert violations(tmp_path, lines("Metal1.drawing", 0.5, 0.20, 0.9)) == 0


def test_metal1_counts_each_gap(tmp_path):
    shapes = lines("Metal1.drawing", 0.5, 0.2, 5) + [("Metal1.drawing", (-0.4, 0, -0.2, 5))]
    assert violations(tmp_path, shapes) == 2


@pytest.mark.parametrize("layer", ["Metal2.drawing", "Metal5.drawing"])
def test_upper_metal_beside_a_wide_line(tmp_path, layer):
    assert violations(tmp_path, lines(layer, 0.5, 0.23, 5)) == 1
    assert violations(tmp_path, lines(layer, 0.5, 0.24, 5)) == 0
    assert violations(tmp_path, lines(layer, 0.39, 0.23, 5)) == 0


def test_metal3_beside_a_very_wide_line(tmp_path):
    assert violations(tmp_path, lines("Metal3.drawing", 12, 0.5, 12, neighbour=0.3)) == 1
    assert violations(tmp_path, lines("Metal3.drawing", 12, 0.6, 12, neighbour=0.3)) == 0
    assert violations(tmp_path, lines("Metal3.drawing", 12, 0.5, 9.5, neighbour=0.3)) == 0


def test_topmetal2_beside_a_wide_line(tmp_path):
    assert violations(tmp_path, lines("TopMetal2.drawing", 6, 4.9, 60, neighbour=2)) == 1
    assert violations(tmp_path, lines("TopMetal2.drawing", 6, 5.0, 60, neighbour=2)) == 0
    assert violations(tmp_path, lines("TopMetal2.drawing", 6, 4.9, 45, neighbour=2)) == 0


def test_violation_fails_the_run(tmp_path, capsys):
    path = layout_file(tmp_path, TIE + lines("Metal2.drawing", 0.5, 0.23, 5))
    assert rule_check.main([str(path)]) == 1
    assert "1 wide-metal spacing violations" in capsys.readouterr().out


# Inputs that can't be read
def test_missing_layout_fails(tmp_path):
    assert rule_check.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert rule_check.main([str(path)]) == 2


def test_garbled_layer_map_fails(tmp_path):
    path = layout_file(tmp_path, TIE)
    broken = tmp_path / "broken.lyp"
    broken.write_text("<layer-properties><properties>")
    assert rule_check.main([str(path), "--layer-map", str(broken)]) == 2
