# ==============================================================================
# test_rules.py  tests of the LU.b and wide-metal spacing measurement
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout.rules import RULES, main, measure

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

# Kept apart from the script's own table, so a wrong number there fails here.
KIT = {
    "Activ":       (1, 0),
    "nSD":         (7, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell":       (46, 0),
    "PWell.block": (46, 21),
    "IND":         (27, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}


# ------------------------------------------------------------------------------
# Layout builders
# ------------------------------------------------------------------------------

def draw(tmp_path, *shapes, name="chip.gds", dbu=0.001):
    """A one-cell GDS of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("chip")
    for layer, *corners in shapes:
        top.shapes(layout.layer(*KIT[layer])).insert(db.DBox(*corners))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def finding(path, rule):
    _, findings = measure(path)
    return next(item for item in findings if item.rule == rule)


def tie(x=0.0, y=0.0):
    """A 1 um substrate tie with its lower left corner at (x, y)."""
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def n_active(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def lines(layer, first_width, space, second_width, run):
    """Two vertical lines, the first at x = 0, facing over the given run."""
    left = (layer, 0, 0, first_width, run)
    right = (layer, first_width + space, 0, first_width + space + second_width, run)
    return [left, right]


# ------------------------------------------------------------------------------
# Substrate tie reach
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("far, expected", [(19.0, 0), (21.0, 1)])
def test_tie_reach_each_side(tmp_path, far, expected):
    # 0.5 um of N+ whose far edge lies far um beyond the tie
    path = draw(tmp_path, *tie(), *n_active(1 + far - 0.5, 0, 1 + far, 0.5))
    assert len(finding(path, "LU.b").violations) == expected


@pytest.mark.parametrize("corner, expected", [(14.0, 0), (14.5, 1)])
def test_tie_reach_is_round(tmp_path, corner, expected):
    # far corners at 19.8 and 20.5 um on the diagonal, both inside a 20 um square
    offset = 1 + corner - 0.5
    path = draw(tmp_path, *tie(), *n_active(offset, offset, offset + 0.5, offset + 0.5))
    assert len(finding(path, "LU.b").violations) == expected


def test_long_strip_fails_at_far_end(tmp_path):
    path = draw(tmp_path, *tie(), *n_active(1.5, 0, 30, 0.5))
    violations = finding(path, "LU.b").violations
    assert len(violations) == 1
    box = violations[0].box
    assert box.left == pytest.approx(21.0, abs=0.002)
    assert box.right == pytest.approx(30.0, abs=0.002)

    path = draw(tmp_path, *tie(), *n_active(1.5, 0, 20.9, 0.5), name="short.gds")
    assert finding(path, "LU.b").violations == []


@pytest.mark.parametrize("far_side", [1, -1])
def test_far_area_is_found_either_side(tmp_path, far_side):
    # N+ areas at 19 um and 21 um from the tie, swapped between left and right
    def area(side, far):
        if side > 0:
            return n_active(1 + far - 0.5, 0, 1 + far, 0.5)
        return n_active(-far, 0, -far + 0.5, 0.5)

    shapes = area(far_side, 21.0) + area(-far_side, 19.0)
    if far_side < 0:
        shapes.reverse()
    violations = finding(draw(tmp_path, *tie(), *shapes), "LU.b").violations
    assert len(violations) == 1
    assert violations[0].box.center().x * far_side > 20


@pytest.mark.parametrize("extra, expected", [
    ([], 1),
    ([("NWell", 20, -2, 30, 3)], 0),
    ([("NWell", 26, -2, 30, 3), ("Activ", 27, 0, 28, 1), ("pSD", 27, 0, 28, 1)], 1),
    ([("PWell.block", -0.5, -0.5, 1.5, 1.5)], 2),
    ([("NWell", 20, -2, 30, 3), ("PWell", 20, -2, 30, 3)], 1),
    ([("nSD.block", 20, -2, 30, 3)], 0),
    ([("nSD.block", 20, -2, 30, 3), ("nSD", 24, -1, 26, 1)], 1),
], ids=["bare", "nwell", "pplus_in_nwell", "pwell_block", "pwell_drawing", "nsd_block",
        "nsd_drawing"])
def test_well_and_implant_derivation(tmp_path, extra, expected):
    # N+ reaching 24 um right of the tie and 18.5 um left of it
    shapes = tie() + n_active(24.5, 0, 25, 0.5) + n_active(-18.5, 0, -18, 0.5)
    path = draw(tmp_path, *shapes, *extra)
    assert len(finding(path, "LU.b").violations) == expected


def test_hierarchy_is_flattened(tmp_path):
    layout = db.Layout()
    device = layout.create_cell("device")
    top = layout.create_cell("chip")
    device.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 0.5, 0.5))
    for layer, *corners in tie():
        top.shapes(layout.layer(*KIT[layer])).insert(db.DBox(*corners))
    for x in (10.0, 22.0):
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, 0)))
    path = tmp_path / "tree.gds"
    layout.write(str(path))

    violations = finding(str(path), "LU.b").violations
    assert len(violations) == 1
    assert violations[0].box.left == pytest.approx(22.0, abs=0.002)


def test_no_active_is_not_measured(tmp_path):
    path = draw(tmp_path, ("Metal1", 0, 0, 1, 1))
    result = finding(path, "LU.b")
    assert not result.measured and "Activ" in result.problem


# ------------------------------------------------------------------------------
# Metal1 wide spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, space, run, expected", [
    (0.31, 0.21, 1.1, 1),
    (0.31, 0.23, 1.1, 0),
    (0.31, 0.22, 1.1, 0),
    (0.31, 0.21, 0.9, 0),
    (0.31, 0.21, 1.0, 0),
    (0.30, 0.21, 1.1, 0),
])
def test_m1e_limits(tmp_path, width, space, run, expected):
    path = draw(tmp_path, *lines("Metal1", width, space, 0.2, run))
    assert len(finding(path, "M1.e").violations) == expected


@pytest.mark.parametrize("wide_left", [True, False])
def test_m1e_wide_line_either_side(tmp_path, wide_left):
    first, second = (0.31, 0.2) if wide_left else (0.2, 0.31)
    path = draw(tmp_path, *lines("Metal1", first, 0.21, second, 1.1))
    violations = finding(path, "M1.e").violations
    assert len(violations) == 1
    assert violations[0].box.left == pytest.approx(first, abs=0.002)
    assert violations[0].box.right == pytest.approx(first + 0.21, abs=0.002)


def test_m1e_two_wide_lines_flag_once(tmp_path):
    path = draw(tmp_path, *lines("Metal1", 0.31, 0.21, 0.31, 1.1))
    assert len(finding(path, "M1.e").violations) == 1


@pytest.mark.parametrize("close_side", [-1, 1])
def test_m1e_picks_the_close_neighbour(tmp_path, close_side):
    # wide line at x 0..0.5 with neighbours at 0.21 and 0.23 um
    left_space, right_space = (0.21, 0.23) if close_side < 0 else (0.23, 0.21)
    path = draw(tmp_path,
                ("Metal1", 0, 0, 0.5, 2),
                ("Metal1", -left_space - 0.2, 0, -left_space, 2),
                ("Metal1", 0.5 + right_space, 0, 0.7 + right_space, 2))
    violations = finding(path, "M1.e").violations
    assert len(violations) == 1
    assert (violations[0].box.center().x - 0.25) * close_side > 0
    assert "space 0.210 um" in violations[0].note


@pytest.mark.parametrize("wide_length, expected", [(0.9, 0), (1.1, 1)])
def test_m1e_run_counts_only_along_wide_part(tmp_path, wide_length, expected):
    # one line, 0.31 um wide for wide_length and 0.2 um wide beyond, aligned on
    # its right edge and facing a 2.4 um neighbour at 0.21 um
    path = draw(tmp_path,
                ("Metal1", 0, 0, 0.31, wide_length),
                ("Metal1", 0.11, wide_length, 0.31, 2.4),
                ("Metal1", 0.52, 0, 0.72, 2.4))
    assert len(finding(path, "M1.e").violations) == expected


@pytest.mark.parametrize("x, y", [(19.9, 19.5), (-20.05, 39.95), (1000.0, -1000.0)])
def test_m1e_anywhere_along_a_long_line(tmp_path, x, y):
    # a 60 um wide line with a 1.1 um neighbour at 0.21 um half way up
    path = draw(tmp_path,
                ("Metal1", x, y - 30, x + 0.31, y + 30),
                ("Metal1", x + 0.52, y, x + 0.72, y + 1.1))
    violations = finding(path, "M1.e").violations
    assert len(violations) == 1
    assert violations[0].box.bottom == pytest.approx(y, abs=0.002)
    assert "over 1.100 um" in violations[0].note


def test_m1e_notch_counts_as_space(tmp_path):
    # U of 0.5 um arms with a 0.2 um notch 2 um deep
    path = draw(tmp_path,
                ("Metal1", 0, 0, 1.2, 0.5),
                ("Metal1", 0, 0.5, 0.5, 2.5),
                ("Metal1", 0.7, 0.5, 1.2, 2.5))
    violations = finding(path, "M1.e").violations
    assert len(violations) == 1
    assert "space 0.200 um over 2.000 um" in violations[0].note


@pytest.mark.parametrize("width, space, run, expected", [
    (10.1, 0.59, 10.5, 1),
    (10.1, 0.61, 10.5, 0),
    (10.0, 0.59, 10.5, 0),
    (10.1, 0.59, 10.0, 0),
])
def test_m1f_limits(tmp_path, width, space, run, expected):
    path = draw(tmp_path, *lines("Metal1", width, space, 1.0, run))
    assert len(finding(path, "M1.f").violations) == expected
    assert finding(path, "M1.e").violations == []


# ------------------------------------------------------------------------------
# Metal2 to Metal5 and TopMetal2
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer, rule", [
    ("Metal2", "M2.e"), ("Metal3", "M3.e"), ("Metal4", "M4.e"), ("Metal5", "M5.e")])
@pytest.mark.parametrize("width, expected", [(0.39, 0), (0.40, 1)])
def test_mn_e_width_threshold(tmp_path, layer, rule, width, expected):
    path = draw(tmp_path, *lines(layer, width, 0.23, 0.2, 1.1))
    _, findings = measure(path)
    counts = {item.rule: len(item.violations) for item in findings}
    assert counts.pop(rule) == expected
    assert set(counts.values()) == {0}


@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.24, 0)])
def test_mn_e_space_limit(tmp_path, space, expected):
    path = draw(tmp_path, *lines("Metal2", 0.40, space, 0.2, 1.1))
    assert len(finding(path, "M2.e").violations) == expected


def test_limits_belong_to_their_layer(tmp_path):
    # 0.23 um passes beside wide Metal1 and fails beside wide Metal2
    metal1 = lines("Metal1", 0.40, 0.23, 0.2, 1.1)
    metal2 = [("Metal2", x1, y1 + 5, x2, y2 + 5) for _, x1, y1, x2, y2 in metal1]
    path = draw(tmp_path, *metal1, *metal2)
    assert finding(path, "M1.e").violations == []
    violations = finding(path, "M2.e").violations
    assert len(violations) == 1 and violations[0].box.bottom == pytest.approx(5.0)


@pytest.mark.parametrize("space, expected", [(0.59, 1), (0.61, 0)])
def test_mn_f_limits(tmp_path, space, expected):
    path = draw(tmp_path, *lines("Metal4", 10.1, space, 1.0, 10.5))
    assert len(finding(path, "M4.f").violations) == expected
    assert finding(path, "M4.e").violations == []


@pytest.mark.parametrize("layer, rule", [
    ("Metal2", "M2.f"), ("Metal3", "M3.f"), ("Metal5", "M5.f")])
@pytest.mark.parametrize("space, expected", [(0.55, 1), (0.65, 0)])
def test_mn_f_two_wide_lines(tmp_path, layer, rule, space, expected):
    # two 11 um lines facing over 12 um
    path = draw(tmp_path, *lines(layer, 11.0, space, 11.0, 12.0))
    _, findings = measure(path)
    counts = {item.rule: len(item.violations) for item in findings}
    assert counts.pop(rule) == expected
    assert set(counts.values()) == {0}
    if expected:
        assert f"space {space:.3f} um over 12.000 um" in finding(path, rule).violations[0].note


@pytest.mark.parametrize("width, space, run, expected", [
    (5.1, 4.9, 50.1, 1),
    (5.0, 4.9, 50.1, 0),
    (5.1, 5.0, 50.1, 0),
    (5.1, 4.9, 50.0, 0),
])
def test_tm2_br_limits(tmp_path, width, space, run, expected):
    path = draw(tmp_path, *lines("TopMetal2", width, space, 2.0, run))
    assert len(finding(path, "TM2.bR").violations) == expected


def test_tm2_br_skips_inductor(tmp_path):
    shapes = lines("TopMetal2", 5.1, 4.9, 2.0, 50.1)
    path = draw(tmp_path, *shapes, ("IND", -1, -1, 6.1, 51.1))
    assert finding(path, "TM2.bR").violations == []


# ------------------------------------------------------------------------------
# Files and command line
# ------------------------------------------------------------------------------

def clean_shapes():
    return tie() + n_active(1.5, 0, 5, 0.5) + lines("Metal1", 0.31, 0.23, 0.2, 1.1)


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout.splitlines()


def test_command_line_pass_and_fail(tmp_path):
    clean = draw(tmp_path, *clean_shapes(), name="clean.gds")
    status, output = run(clean)
    assert status == 0
    assert [line for line in output if " = " in line] == [f"{rule} = 0" for rule in RULES]
    assert output[-1].startswith("VERDICT PASS")

    failing = draw(tmp_path, *tie(), *n_active(1.5, 0, 30, 0.5),
                   *lines("Metal1", 0.31, 0.21, 0.2, 1.1), name="failing.gds")
    status, output = run(clean, failing)
    assert status == 1
    assert output.count("LU.b = 0") == 1 and output.count("LU.b = 1") == 1
    assert output.count("M1.e = 1") == 1
    assert any(line.strip().startswith("LU.b  (21.000, 0.000) to (30.000, 0.500) um")
               for line in output)
    assert output[-1].startswith("VERDICT FAIL")


def test_missing_file_fails(tmp_path):
    clean = draw(tmp_path, *clean_shapes())
    status, output = run(clean, str(tmp_path / "absent.gds"))
    assert status == 2
    assert any("absent.gds: no such file" in line for line in output)
    assert output[-1].startswith("VERDICT ERROR")


@pytest.mark.parametrize("damage", ["text", "junk", "truncated", "oasis"])
def test_garbled_file_fails(tmp_path, damage, capsys):
    stream = Path(draw(tmp_path, *clean_shapes())).read_bytes()
    if damage == "text":
        stream = b"nokit layout, not a stream\n"
    elif damage == "junk":
        stream = stream[:4] + bytes(range(256)) * 4
    elif damage == "truncated":
        stream = stream[:len(stream) // 2]
    else:
        # a readable layout in another format under a GDS name
        stream = Path(draw(tmp_path, *clean_shapes(), name="clean.oas")).read_bytes()
    path = tmp_path / "garbled.gds"
    path.write_bytes(stream)
    assert main([str(path)]) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("VERDICT ERROR")


def test_empty_layouts_fail(tmp_path, capsys):
    layout = db.Layout()
    layout.write(str(tmp_path / "nocell.gds"))
    layout.create_cell("chip")
    layout.write(str(tmp_path / "noshape.gds"))
    metal_only = draw(tmp_path, *lines("Metal1", 0.31, 0.23, 0.2, 1.1), name="metal.gds")

    assert main([str(tmp_path / "nocell.gds")]) == 2
    assert "no top cell" in capsys.readouterr().out
    assert main([str(tmp_path / "noshape.gds")]) == 2
    output = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert [words[0] for words in output if words[1:3] == ["not", "measured,"]] == list(RULES)
    assert main([metal_only]) == 2
    output = capsys.readouterr().out
    assert "LU.b not measured" in output and "M1.e = 0" in output


def test_top_cell_choice(tmp_path, capsys):
    layout = db.Layout()
    for name, offset in (("first", 0.0), ("second", 100.0)):
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in clean_shapes():
            cell.shapes(layout.layer(*KIT[layer])).insert(db.DBox(x1 + offset, y1, x2 + offset, y2))
    path = str(tmp_path / "two.gds")
    layout.write(path)

    assert main([path]) == 2
    assert "several top cells" in capsys.readouterr().out
    assert main([path, "--cell", "second"]) == 0
    assert "cell second" in capsys.readouterr().out
    assert main([path, "--cell", "third"]) == 2


def test_coarse_grid_fails(tmp_path, capsys):
    # 0.195 um, half the Metal2 width limit, is off a 10 nm grid
    path = draw(tmp_path, *tie(), *lines("Metal2", 0.4, 0.3, 0.2, 1.1), dbu=0.01)
    assert main([path]) == 2
    output = capsys.readouterr().out.splitlines()
    problem = "the database unit of 0.01 um does not resolve the half width of 0.195 um"
    assert f"M2.e not measured, {problem}" in output
    assert "M2.f = 0" in output and "LU.b = 0" in output
