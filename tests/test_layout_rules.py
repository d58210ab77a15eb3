import re
import subprocess
import sys

import klayout.db as db
import pytest

from batchopexg import layout_rules

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, child_shapes=(), child_at=(0, 0)):
    """A cell of (layer, box in um) shapes, with an optional child placed at child_at."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("child")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*child_at))))
    layout.write(str(path))
    return path


def run(capsys, *paths):
    code = layout_rules.main([str(path) for path in paths])
    return code, capsys.readouterr().out


def violations(output, rule):
    line = next(line for line in output.splitlines() if f" {rule}: " in line)
    found = re.search(r": (\d+) violations?", line)
    assert found, line
    return int(found.group(1))


def lines_apart(layer, width, gap, length, other_width=None, offset=0.0):
    """Two vertical lines, the left one `width` wide, the right one shifted up by `offset`."""
    other_width = width if other_width is None else other_width
    return [(layer, (0, 0, width, length)),
            (layer, (width + gap, offset, width + gap + other_width, offset + length))]


# LU.b

TIE = [(ACTIV, (0, 0, 0.5, 1)), (PSD, (-0.5, -0.5, 1, 1.5))]


def test_n_plus_inside_reach(tmp_path, capsys):
    path = write_gds(tmp_path / "cell.gds", TIE + [(ACTIV, (18, 0, 20, 1))])
    code, output = run(capsys, path)
    assert violations(output, "LU.b") == 0
    assert code == 0


def test_n_plus_partly_beyond_reach(tmp_path, capsys):
    path = write_gds(tmp_path / "cell.gds", TIE + [(ACTIV, (19, 0, 21, 1))])
    code, output = run(capsys, path)
    assert violations(output, "LU.b") == 1
    assert "(20.750, 0.500)" in output
    assert code == 1


@pytest.mark.parametrize("corner, count", [(13.7, 0), (14.5, 1)])
def test_tie_reach_is_round(tmp_path, capsys, corner, count):
    # a 0.5 um square whose far corner is 19.4 um or 20.5 um from the tie's corner
    shapes = TIE + [(ACTIV, (corner, 0.5 + corner, 0.5 + corner, 1 + corner))]
    code, output = run(capsys, write_gds(tmp_path / "cell.gds", shapes))
    assert violations(output, "LU.b") == count
    assert code == count


def test_p_plus_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = TIE + [(NWELL, (-1, -1, 1.5, 2)), (ACTIV, (5, 0, 6, 1))]
    code, output = run(capsys, write_gds(tmp_path / "cell.gds", shapes))
    assert violations(output, "LU.b") == 1
    assert "0 ties" in output
    assert code == 1


def test_n_plus_in_nwell_is_no_n_plus_area(tmp_path, capsys):
    shapes = [(ACTIV, (30, 0, 31, 1)), (NWELL, (29, -1, 32, 2)), (METAL1, (0, 0, 1, 1))]
    code, output = run(capsys, write_gds(tmp_path / "cell.gds", shapes))
    assert "LU.b: no N+ area" in output
    assert code == 0


# wide-metal spacing

METALN = [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]

WIDE_METAL_CASES = [
    pytest.param("M1.e", lines_apart(METAL1, 0.31, 0.21, 2), 1, id="metal1-0.21"),
    pytest.param("M1.e", lines_apart(METAL1, 0.31, 0.23, 2), 0, id="metal1-0.23"),
    pytest.param("M1.e", lines_apart(METAL1, 0.16, 0.21, 2, other_width=0.31), 1,
                 id="metal1-one-wide-line"),
    pytest.param("M1.e", lines_apart(METAL1, 0.29, 0.21, 2), 0, id="metal1-narrow"),
    pytest.param("M1.e", lines_apart(METAL1, 0.31, 0.21, 2, offset=1.1), 0,
                 id="metal1-run-0.9"),
    pytest.param("M2.e", lines_apart(METAL2, 0.38, 0.23, 2), 0, id="metal2-narrow"),
    pytest.param("M2.f", lines_apart(METAL2, 10.5, 0.59, 11, other_width=0.5), 1,
                 id="metal2-very-wide-0.59"),
    pytest.param("M2.f", lines_apart(METAL2, 10.5, 0.61, 11, other_width=0.5), 0,
                 id="metal2-very-wide-0.61"),
    pytest.param("M2.f", lines_apart(METAL2, 9.5, 0.59, 11, other_width=0.5), 0,
                 id="metal2-width-9.5"),
    pytest.param("M2.f", lines_apart(METAL2, 10.5, 0.59, 11, other_width=0.5, offset=1.5), 0,
                 id="metal2-run-9.5"),
    pytest.param("TM2.bR", lines_apart(TOPMETAL2, 5.5, 4.9, 60, other_width=2), 1,
                 id="topmetal2-4.9"),
    pytest.param("TM2.bR", lines_apart(TOPMETAL2, 5.5, 5.1, 60, other_width=2), 0,
                 id="topmetal2-5.1"),
    pytest.param("TM2.bR", lines_apart(TOPMETAL2, 4.9, 4.9, 60, other_width=2), 0,
                 id="topmetal2-width-4.9"),
    pytest.param("TM2.bR", lines_apart(TOPMETAL2, 5.5, 4.9, 60, other_width=2, offset=15), 0,
                 id="topmetal2-run-45"),
]
for number, layer in METALN:
    WIDE_METAL_CASES += [
        pytest.param(f"M{number}.e", lines_apart(layer, 0.4, 0.23, 2), 1, id=f"metal{number}-0.23"),
        pytest.param(f"M{number}.e", lines_apart(layer, 0.4, 0.25, 2), 0, id=f"metal{number}-0.25"),
    ]


@pytest.mark.parametrize("rule, shapes, count", WIDE_METAL_CASES)
def test_wide_metal_space(tmp_path, capsys, rule, shapes, count):
    code, output = run(capsys, write_gds(tmp_path / "cell.gds", shapes))
    assert violations(output, rule) == count
    assert code == (1 if count else 0)


def test_very_wide_gap_meets_the_wide_rule(tmp_path, capsys):
    path = write_gds(tmp_path / "cell.gds", lines_apart(METAL2, 10.5, 0.59, 11, other_width=0.5))
    output = run(capsys, path)[1]
    assert violations(output, "M2.e") == 0
    assert violations(output, "M2.f") == 1


def test_violation_is_placed_in_the_gap(tmp_path, capsys):
    path = write_gds(tmp_path / "cell.gds", lines_apart(METAL1, 0.16, 0.21, 2, other_width=0.31))
    output = run(capsys, path)[1]
    assert "M1.e: 1 violation at (0.265, 1.000)" in output


def test_child_cell_is_flattened(tmp_path, capsys):
    path = write_gds(tmp_path / "cell.gds", [(METAL2, (50, 50, 51, 51))],
                     child_shapes=lines_apart(METAL1, 0.31, 0.21, 2), child_at=(10, 20))
    code, output = run(capsys, path)
    assert violations(output, "M1.e") == 1
    assert "(10.415, 21.000)" in output
    assert code == 1


def test_missing_layers_are_named(tmp_path, capsys):
    path = write_gds(tmp_path / "cell.gds", lines_apart(METAL1, 0.31, 0.23, 2))
    code, output = run(capsys, path)
    assert "LU.b: no N+ area" in output
    assert "M3.e: no Metal3" in output
    assert "TM2.bR: no TopMetal2" in output
    assert code == 0


# unusable input

def test_garbled_file_fails(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds", lines_apart(METAL1, 0.31, 0.23, 2))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[:60])
    code, output = run(capsys, garbled)
    assert "unreadable" in output
    assert code != 0


def test_missing_file_fails(tmp_path, capsys):
    code, output = run(capsys, tmp_path / "absent.gds")
    assert "no such file" in output
    assert code != 0


def test_empty_or_ambiguous_layouts_fail(tmp_path, capsys):
    no_cell = tmp_path / "no_cell.gds"
    db.Layout().write(str(no_cell))

    layout = db.Layout()
    layout.create_cell("top")
    no_shapes = tmp_path / "no_shapes.gds"
    layout.write(str(no_shapes))

    other = layout.create_cell("other")
    other.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.top_cells()[0].shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    two_tops = tmp_path / "two_tops.gds"
    layout.write(str(two_tops))

    for path in (no_cell, no_shapes, two_tops):
        code, output = run(capsys, path)
        assert code != 0
        assert "violation" not in output


def test_one_bad_file_fails_the_run(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds", lines_apart(METAL1, 0.31, 0.23, 2))
    bad = write_gds(tmp_path / "bad.gds", lines_apart(METAL1, 0.31, 0.21, 2))
    assert run(capsys, bad, good)[0] != 0
    assert run(capsys, good, bad)[0] != 0
    assert run(capsys, good, tmp_path / "absent.gds")[0] != 0


def test_no_argument_fails():
    result = subprocess.run([sys.executable, "-m", "batchopexg.layout_rules"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stdout
