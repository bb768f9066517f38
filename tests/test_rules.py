import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(SCRIPT.parent))
_spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)

# LAYERS
# Typed again here rather than taken from the script, so that a wrong number there is caught.
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

RULE_NAMES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
              "M5.e", "M5.f", "TM2.bR"]

# One NMOS diffusion beside its tie, far from everything else, so LU.b has something to judge.
DEVICE = [
    (ACTIV, (-100.0, -100.0, -99.0, -99.0)),
    (ACTIV, (-98.0, -100.0, -97.0, -99.0)),
    (PSD, (-98.2, -100.2, -96.8, -98.8)),
]


# DRAWING AND RUNNING

def draw(path, boxes, transform=db.DTrans.R0, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("top")
    for layer, corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners).transformed(transform))
    layout.write(str(path))
    return path


def run(path, capsys, top="top"):
    code = rules.main([str(path), "--top", top])
    out, err = capsys.readouterr()
    counts = {}
    places = []
    for line in out.splitlines():
        count = re.fullmatch(r"(\S+) violations: (\d+)", line)
        place = re.fullmatch(r"(\S+) (\S+) \((\S+), (\S+)\) to \((\S+), (\S+)\) um", line)
        if count:
            counts[count[1]] = int(count[2])
        elif place:
            places.append((place[1], place[2], *map(float, place.groups()[2:])))
        else:
            raise AssertionError(f"unexpected line: {line}")
    if code != 2:
        assert list(counts) == RULE_NAMES
        assert sum(counts.values()) == len(places)
    return code, counts, places, err


def only(name, count=1):
    expected = dict.fromkeys(RULE_NAMES, 0)
    expected[name] = count
    return expected


# WIDE-METAL SPACING
# Each case is a wide line along x with a narrow neighbour above it, starting
# 1 um in from the line's end so that the run is the neighbour's length.

SPACING = [
    # name, layer, width, run, space, neighbour width (um)
    ("M1.e", METAL1, 0.30, 1.0, 0.22, 0.16),
    ("M1.f", METAL1, 10.0, 10.0, 0.60, 0.16),
    ("M2.e", METAL2, 0.39, 1.0, 0.24, 0.20),
    ("M2.f", METAL2, 10.0, 10.0, 0.60, 0.20),
    ("M3.e", METAL3, 0.39, 1.0, 0.24, 0.20),
    ("M3.f", METAL3, 10.0, 10.0, 0.60, 0.20),
    ("M4.e", METAL4, 0.39, 1.0, 0.24, 0.20),
    ("M4.f", METAL4, 10.0, 10.0, 0.60, 0.20),
    ("M5.e", METAL5, 0.39, 1.0, 0.24, 0.20),
    ("M5.f", METAL5, 10.0, 10.0, 0.60, 0.20),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0, 2.0),
]

STEP = 0.01

THRESHOLD_CASES = [
    # label, width offset, run offset, space offset, violations
    ("over every threshold", STEP, STEP, -STEP, 1),
    ("width at threshold", 0, STEP, -STEP, 0),
    ("width under threshold", -STEP, STEP, -STEP, 0),
    ("run at threshold", STEP, 0, -STEP, 0),
    ("run under threshold", STEP, -STEP, -STEP, 0),
    ("space at limit", STEP, STEP, 0, 0),
]


def pair(layer, width, run, space, neighbour):
    return [
        (layer, (0.0, 0.0, run + 2.0, width)),
        (layer, (1.0, width + space, 1.0 + run, width + space + neighbour)),
    ]


@pytest.mark.parametrize("case", THRESHOLD_CASES, ids=[case[0] for case in THRESHOLD_CASES])
@pytest.mark.parametrize("rule", SPACING, ids=[rule[0] for rule in SPACING])
def test_spacing_thresholds(tmp_path, capsys, rule, case):
    name, layer, width, run_length, space, neighbour = rule
    _, width_offset, run_offset, space_offset, violations = case
    path = draw(tmp_path / "pair.gds",
                DEVICE + pair(layer, width + width_offset, run_length + run_offset, space + space_offset, neighbour))

    code, counts, _, _ = run(path, capsys)

    assert counts == only(name, violations)
    assert code == (1 if violations else 0)


@pytest.mark.parametrize("transform", [db.DTrans.R0, db.DTrans.R90, db.DTrans.R180, db.DTrans.M0, db.DTrans.M45],
                         ids=["r0", "r90", "r180", "m0", "m45"])
def test_spacing_any_side(tmp_path, capsys, transform):
    path = draw(tmp_path / "pair.gds", DEVICE + pair(METAL1, 0.31, 1.01, 0.21, 0.16), transform)

    code, counts, places, _ = run(path, capsys)

    assert code == 1
    assert counts == only("M1.e")
    expected = db.DBox(1.0, 0.31, 2.01, 0.52).transformed(transform)
    assert places[0][:2] == ("M1.e", "Metal1")
    left, bottom, right, top = places[0][2:]
    assert expected.left - 0.1 < left < right < expected.right + 0.1
    assert expected.bottom - 0.1 < bottom < top < expected.top + 0.1


def test_spacing_uses_each_layer_own_numbers(tmp_path, capsys):
    # 0.35 um is wide on Metal1 but not on Metal2, and 0.23 um is too close on Metal3 but not on Metal1.
    mixed = draw(tmp_path / "mixed.gds", DEVICE + pair(METAL1, 0.35, 2.0, 0.21, 0.16)
                 + pair(METAL2, 0.35, 2.0, 0.21, 0.2) + pair(METAL3, 0.40, 2.0, 0.23, 0.2))
    metal1 = draw(tmp_path / "metal1.gds", DEVICE + pair(METAL1, 0.40, 2.0, 0.23, 0.16))

    code, counts, _, _ = run(mixed, capsys)
    assert counts == {**only("M1.e"), "M3.e": 1}
    assert code == 1

    code, counts, _, _ = run(metal1, capsys)
    assert counts == only("M1.e", 0)
    assert code == 0


def test_spacing_two_wide_lines_give_one_marker(tmp_path, capsys):
    path = draw(tmp_path / "two.gds", DEVICE + [
        (METAL2, (0.0, 0.0, 5.0, 1.0)),
        (METAL2, (0.0, 1.2, 5.0, 2.2)),
    ])

    code, counts, _, _ = run(path, capsys)

    assert counts == only("M2.e")
    assert code == 1


def test_spacing_ignores_narrow_lines_and_corners(tmp_path, capsys):
    # Minimum-width lines at minimum space, a step from a wide to a narrow line, and a wide line seen corner to corner.
    path = draw(tmp_path / "narrow.gds", DEVICE + [
        (METAL1, (0.0, 0.0, 20.0, 0.30)),
        (METAL1, (0.0, 0.48, 20.0, 0.78)),
        (METAL2, (0.0, 0.0, 5.0, 1.0)),
        (METAL2, (5.0, 0.0, 20.0, 0.2)),
        (METAL3, (0.0, 0.0, 5.0, 1.0)),
        (METAL3, (5.1, 1.1, 10.0, 1.3)),
    ])

    code, counts, _, _ = run(path, capsys)

    assert counts == only("LU.b", 0)
    assert code == 0


def test_spacing_wide_part_of_a_polygon(tmp_path, capsys):
    # A narrow line widens for 2 um opposite a neighbour, so only the wide part counts.
    path = draw(tmp_path / "widened.gds", DEVICE + [
        (METAL1, (0.0, 0.0, 20.0, 0.16)),
        (METAL1, (9.0, 0.0, 11.0, 0.40)),
        (METAL1, (0.0, 0.60, 20.0, 0.76)),
    ])

    code, counts, places, _ = run(path, capsys)

    assert counts == only("M1.e")
    assert 8.9 < places[0][2] < places[0][4] < 11.1


# LU.B

def strip(length, tie=True):
    boxes = [(ACTIV, (0.0, 0.0, length, 0.5))]
    if tie:
        boxes += [(ACTIV, (-1.0, 0.0, 0.0, 0.5)), (PSD, (-1.2, -0.2, 0.0, 0.7))]
    return boxes


# A whole-polygon check passes the 30 um strip, because the strip touches its tie.
@pytest.mark.parametrize("length, violations", [(19.0, 0), (20.0, 0), (21.0, 1), (30.0, 1)])
def test_latchup_strip(tmp_path, capsys, length, violations):
    path = draw(tmp_path / "strip.gds", strip(length))

    code, counts, places, _ = run(path, capsys)

    assert counts == only("LU.b", violations)
    assert code == (1 if violations else 0)
    if violations:
        assert places[0][:2] == ("LU.b", "Activ")
        assert places[0][2] == pytest.approx(20.0, abs=0.01)
        assert places[0][4] == pytest.approx(length, abs=0.001)


@pytest.mark.parametrize("reach, violations", [(14.1, 0), (14.2, 1)])
def test_latchup_diagonal(tmp_path, capsys, reach, violations):
    # The far corner is 19.94 um or 20.08 um from the tie corner. Sizing the tie by 20 um would pass both.
    path = draw(tmp_path / "diagonal.gds", [
        (ACTIV, (0.0, 0.0, 1.0, 1.0)),
        (PSD, (-0.2, -0.2, 1.2, 1.2)),
        (ACTIV, (1.0 + reach - 0.3, 1.0 + reach - 0.3, 1.0 + reach, 1.0 + reach)),
    ])

    code, counts, _, _ = run(path, capsys)

    assert counts == only("LU.b", violations)
    assert code == (1 if violations else 0)


def test_latchup_no_tie(tmp_path, capsys):
    path = draw(tmp_path / "untied.gds", strip(5.0, tie=False))

    code, counts, _, _ = run(path, capsys)

    assert counts == only("LU.b")
    assert code == 1


def test_latchup_tie_in_nwell_does_not_count(tmp_path, capsys):
    path = draw(tmp_path / "well_tie.gds", strip(5.0) + [(NWELL, (-2.0, -1.0, 0.0, 1.5))])

    code, counts, _, _ = run(path, capsys)

    assert counts == only("LU.b")
    assert code == 1


def test_latchup_judges_only_nplus_outside_nwell(tmp_path, capsys):
    # A long N+ tap inside NWell and a long Activ under pSD, each far from the other shapes.
    path = draw(tmp_path / "taps.gds", strip(5.0) + [
        (ACTIV, (0.0, 50.0, 60.0, 50.5)),
        (NWELL, (-0.5, 49.5, 60.5, 51.0)),
        (ACTIV, (0.0, 100.0, 60.0, 100.5)),
        (PSD, (-0.2, 99.8, 60.2, 100.7)),
    ])

    code, counts, _, _ = run(path, capsys)

    assert counts == only("LU.b", 0)
    assert code == 0


def test_latchup_through_instances(tmp_path, capsys):
    # A 4 by 4 array of tied devices, and a 20 um N+ strip turned upright above the tie at x = 9 to 10 um.
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = layout.create_cell("device")
    nplus = layout.create_cell("nplus")
    for layer, corners in strip(2.0):
        device.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    nplus.shapes(layout.layer(*ACTIV)).insert(db.DBox(0.0, 0.0, 20.0, 0.5))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(), db.DVector(5.0, 0.0), db.DVector(0.0, 3.0), 4, 4))
    top.insert(db.DCellInstArray(nplus.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(10.0, 20.0))))
    path = tmp_path / "array.gds"
    layout.write(str(path))

    code, counts, places, _ = run(path, capsys)

    assert counts == only("LU.b")
    assert code == 1
    assert places[0][2:] == pytest.approx((9.5, 29.5, 10.0, 40.0), abs=0.001)


def test_coarser_grid(tmp_path, capsys):
    path = draw(tmp_path / "coarse.gds", strip(21.0) + pair(METAL2, 0.40, 1.01, 0.23, 0.2), dbu=0.005)

    code, counts, places, _ = run(path, capsys)

    assert counts == {**only("LU.b"), "M2.e": 1}
    assert places[0][2] == pytest.approx(20.0, abs=0.005)
    assert code == 1


def test_grid_that_cannot_hold_the_rules(tmp_path, capsys):
    path = draw(tmp_path / "grid.gds", strip(5.0), dbu=0.01)
    code, _, _, err = run(path, capsys)
    assert code == 2
    assert "database grid" in err


def test_clean_layout(tmp_path, capsys):
    boxes = strip(10.0)
    for layer, width, run_length, space in [(METAL1, 1.0, 20.0, 0.22), (METAL2, 12.0, 20.0, 0.60),
                                           (METAL5, 0.40, 5.0, 0.24), (TOPMETAL2, 6.0, 60.0, 5.0)]:
        boxes += pair(layer, width, run_length, space, 0.5)
    path = draw(tmp_path / "clean.gds", boxes)

    code, counts, places, _ = run(path, capsys)

    assert counts == only("LU.b", 0)
    assert places == []
    assert code == 0


# INPUTS THAT MUST FAIL

def test_missing_file(tmp_path, capsys):
    code, _, _, err = run(tmp_path / "absent.gds", capsys)
    assert code == 2
    assert "no such file" in err


def test_garbled_file(capsys):
    code, _, _, err = run(CASES / "rules_garbled.stream", capsys)
    assert code == 2
    assert "cannot read" in err


def test_truncated_file(tmp_path, capsys):
    whole = draw(tmp_path / "whole.gds", strip(5.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])

    code, _, _, err = run(path, capsys)

    assert code == 2
    assert "cannot read" in err


def test_missing_top_cell(tmp_path, capsys):
    path = draw(tmp_path / "strip.gds", strip(5.0))
    code, _, _, err = run(path, capsys, top="dav8t_array")
    assert code == 2
    assert "no cell dav8t_array" in err


@pytest.mark.parametrize("boxes", [[], [(METAL1, (0.0, 0.0, 5.0, 1.0))], [(ACTIV, (0.0, 0.0, 1.0, 1.0)),
                                                                         (PSD, (-0.2, -0.2, 1.2, 1.2))]],
                         ids=["empty", "metal only", "ties only"])
def test_nothing_for_latchup(tmp_path, capsys, boxes):
    path = draw(tmp_path / "bare.gds", boxes)
    code, _, _, err = run(path, capsys)
    assert code == 2
    assert "LU.b has nothing to judge" in err


def test_command_line(tmp_path):
    clean = draw(tmp_path / "clean.gds", strip(10.0))
    failing = draw(tmp_path / "failing.gds", strip(30.0))
    codes = [subprocess.run([sys.executable, str(SCRIPT), str(path), "--top", "top"],
                            capture_output=True, text=True).returncode
             for path in (clean, failing, CASES / "rules_garbled.stream")]
    assert codes == [0, 1, 2]
