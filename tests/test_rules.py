import importlib.util
import os
import subprocess
import sys

import gdstk
import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), os.pardir, "layout", "rules.py")

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, GATPOLY, CONT, NSD_BLOCK, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 21), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

RULE_NAMES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f",
              "M5.e", "M5.f", "TM2.bR"]


def write(tmp_path, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def check(path, capsys):
    code = rules.main(["rules.py", path])
    out, err = capsys.readouterr()
    counts = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        counts[name] = int(value)
    return code, counts, err


def violations(tmp_path, capsys, shapes):
    code, counts, _ = check(write(tmp_path, shapes), capsys)
    assert list(counts) == RULE_NAMES
    assert code == (1 if any(counts.values()) else 0)
    return {name: count for name, count in counts.items() if count}


# wide-metal cases

def facing_lines(layer, wide, narrow, space, run):
    """A wide line along x and a narrow one above it, facing over `run`."""
    return [(layer, (0.0, 0.0, run + 4.0, wide)),
            (layer, (2.0, wide + space, 2.0 + run, wide + space + narrow))]


M1_E = dict(layer=METAL[1], wide=0.31, narrow=0.16, space=0.21, run=1.1)
MN_E = dict(wide=0.40, narrow=0.2, space=0.23, run=1.1)
MN_F = dict(wide=10.1, narrow=0.2, space=0.5, run=10.1)
TM2 = dict(layer=TOPMETAL2, wide=5.1, narrow=2.0, space=4.9, run=50.1)

# rule, a failing case just inside each bound, and the space, width and run at the bounds
WIDE_CLASSES = [
    ("M1.e", M1_E, (0.22, 0.30, 1.0)),
    ("M1.f", dict(layer=METAL[1], wide=10.1, narrow=0.16, space=0.5, run=10.1), (0.6, 10.0, 10.0)),
    *[(f"M{n}.e", dict(layer=METAL[n], **MN_E), (0.24, 0.39, 1.0)) for n in (2, 3, 4, 5)],
    *[(f"M{n}.f", dict(layer=METAL[n], **MN_F), (0.6, 10.0, 10.0)) for n in (2, 3, 4, 5)],
    ("TM2.bR", TM2, (5.0, 5.0, 50.0)),
]
CLASS_IDS = [rule for rule, _, _ in WIDE_CLASSES]


@pytest.mark.parametrize("rule, case, bounds", WIDE_CLASSES, ids=CLASS_IDS)
def test_wide_space_fails(tmp_path, capsys, rule, case, bounds):
    assert violations(tmp_path, capsys, facing_lines(**case)) == {rule: 1}


@pytest.mark.parametrize("bound", ["space", "wide", "run"],
                         ids=["space_at_limit", "width_at_threshold", "run_at_threshold"])
@pytest.mark.parametrize("rule, case, bounds", WIDE_CLASSES, ids=CLASS_IDS)
def test_wide_space_bounds_pass(tmp_path, capsys, rule, case, bounds, bound):
    value = dict(zip(("space", "wide", "run"), bounds))[bound]
    assert violations(tmp_path, capsys, facing_lines(**{**case, bound: value})) == {}


def test_metal1_class_is_narrower_than_metal2(tmp_path, capsys):
    shapes = facing_lines(METAL[1], wide=0.35, narrow=0.16, space=0.21, run=1.1)
    shapes += facing_lines(METAL[2], wide=0.35, narrow=0.2, space=0.22, run=1.1)
    assert violations(tmp_path, capsys, shapes) == {"M1.e": 1}


def test_two_wide_lines_count_once(tmp_path, capsys):
    shapes = facing_lines(layer=METAL[1], wide=0.4, narrow=0.4, space=0.2, run=3.0)
    assert violations(tmp_path, capsys, shapes) == {"M1.e": 1}


def test_narrow_lines_on_both_sides_count_twice(tmp_path, capsys):
    shapes = facing_lines(**M1_E) + [(METAL[1], (1.0, -0.21 - 0.16, 3.0, -0.21))]
    assert violations(tmp_path, capsys, shapes) == {"M1.e": 2}


def test_notch_in_wide_line_fails(tmp_path, capsys):
    arms = [(METAL[4], (0.0, 0.0, 3.0, 0.5)), (METAL[4], (0.0, 0.73, 3.0, 1.23)),
            (METAL[4], (2.5, 0.0, 3.0, 1.23))]
    assert violations(tmp_path, capsys, arms) == {"M4.e": 1}


def test_wide_plate_with_stub_passes(tmp_path, capsys):
    shapes = [(METAL[2], (0.0, 0.0, 3.0, 3.0)), (METAL[2], (3.0, 1.4, 6.0, 1.6)),
              (METAL[2], (3.45, 1.85, 6.0, 2.05))]
    assert violations(tmp_path, capsys, shapes) == {}


def test_narrow_lines_alone_pass(tmp_path, capsys):
    shapes = facing_lines(layer=METAL[2], wide=0.3, narrow=0.3, space=0.21, run=20.0)
    assert violations(tmp_path, capsys, shapes) == {}


def test_hierarchy_is_flattened(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    line = layout.create_cell("LINE")
    line.shapes(layout.layer(*METAL[3])).insert(db.DBox(0, 0, 5.0, 0.4))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(0, 0.63)))
    path = str(tmp_path / "hierarchy.gds")
    layout.write(path)
    code, counts, _ = check(path, capsys)
    assert code == 1
    assert {name: count for name, count in counts.items() if count} == {"M3.e": 1}


# latch-up cases

def tie(x=0.0, y=0.0, in_nwell=False, contact=True):
    shapes = [(ACTIV, (x, y, x + 1.0, y + 1.0)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]
    if contact:
        shapes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    if in_nwell:
        shapes.append((NWELL, (x - 1.0, y - 1.0, x + 2.0, y + 2.0)))
    return shapes


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def test_n_plus_at_limit_passes(tmp_path, capsys):
    assert violations(tmp_path, capsys, tie() + n_plus(19.0, 0.0, 21.0, 1.0)) == {}


def test_n_plus_beyond_limit_fails(tmp_path, capsys):
    assert violations(tmp_path, capsys, tie() + n_plus(19.0, 0.0, 21.01, 1.0)) == {"LU.b": 1}


def test_n_plus_diagonal_inside_limit_passes(tmp_path, capsys):
    # far corner 14.1 um off both tie edges, 19.94 um away
    assert violations(tmp_path, capsys, tie() + n_plus(13.1, 13.1, 15.1, 15.1)) == {}


def test_n_plus_diagonal_beyond_limit_fails(tmp_path, capsys):
    # far corner 14.2 um off both tie edges, 20.08 um away, inside a square reach
    shapes = tie() + n_plus(13.2, 13.2, 15.2, 15.2)
    assert violations(tmp_path, capsys, shapes) == {"LU.b": 1}


def test_part_of_n_plus_beyond_limit_fails(tmp_path, capsys):
    shapes = tie() + n_plus(2.0, 0.0, 30.0, 1.0)
    assert violations(tmp_path, capsys, shapes) == {"LU.b": 1}


def test_n_plus_without_tie_counts_each_area(tmp_path, capsys):
    shapes = n_plus(0.0, 0.0, 2.0, 2.0) + n_plus(50.0, 0.0, 52.0, 2.0)
    assert violations(tmp_path, capsys, shapes) == {"LU.b": 2}


def test_tie_without_contact_does_not_count(tmp_path, capsys):
    shapes = tie(contact=False) + n_plus(2.0, 0.0, 4.0, 1.0)
    assert violations(tmp_path, capsys, shapes) == {"LU.b": 1}


def test_p_plus_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = tie(in_nwell=True) + n_plus(4.0, 0.0, 6.0, 1.0)
    assert violations(tmp_path, capsys, shapes) == {"LU.b": 1}


def test_n_plus_in_nwell_is_not_checked(tmp_path, capsys):
    shapes = n_plus(0.0, 0.0, 2.0, 1.0) + [(NWELL, (-1.0, -1.0, 3.0, 2.0))]
    assert violations(tmp_path, capsys, shapes) == {}


def test_p_plus_and_blocked_activ_are_not_n_plus(tmp_path, capsys):
    shapes = [(ACTIV, (0.0, 0.0, 2.0, 1.0)), (PSD, (-0.2, -0.2, 2.2, 1.2)),
              (ACTIV, (40.0, 0.0, 42.0, 1.0)), (NSD_BLOCK, (39.8, -0.2, 42.2, 1.2))]
    assert violations(tmp_path, capsys, shapes) == {}


# clean layout

def shifted(shapes, dx, dy):
    return [(layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)) for layer, (x1, y1, x2, y2) in shapes]


def clean_shapes():
    shapes = []

    # nmos and its substrate tie
    shapes += [(ACTIV, (0.0, 0.0, 1.4, 2.0)), (GATPOLY, (0.55, -0.3, 0.85, 2.3))]
    for x in (0.12, 1.12):
        shapes += [(CONT, (x, 0.92, x + 0.16, 1.08)), (METAL[1], (x - 0.05, 0.3, x + 0.21, 1.7))]
    shapes += tie(-3.0, 0.5) + [(METAL[1], (-2.7, 0.7, -2.3, 1.3))]

    # pmos in nwell with its tap
    shapes += [(NWELL, (4.0, -1.0, 9.0, 3.0)), (ACTIV, (5.0, 0.0, 6.4, 2.0)),
               (PSD, (4.8, -0.2, 6.6, 2.2)), (GATPOLY, (5.55, -0.3, 5.85, 2.3)),
               (ACTIV, (7.5, 0.5, 8.5, 1.5)), (CONT, (7.92, 0.92, 8.08, 1.08))]

    # wide metal at the limits
    shapes += shifted(facing_lines(METAL[1], wide=0.5, narrow=0.16, space=0.22, run=5.0), 0, 4.0)
    for n in (2, 3, 4, 5):
        shapes += shifted(facing_lines(METAL[n], wide=2.0, narrow=0.2, space=0.24, run=4.0),
                          0, 6.0 * n)
    shapes += shifted(facing_lines(METAL[2], wide=12.0, narrow=0.2, space=0.6, run=12.0), 20.0, 0)
    shapes += shifted(facing_lines(TOPMETAL2, wide=6.0, narrow=2.0, space=5.0, run=60.0), 0, 40.0)
    return shapes


def test_clean_layout_passes(tmp_path, capsys):
    code, counts, err = check(write(tmp_path, clean_shapes()), capsys)
    assert code == 0
    assert counts == {name: 0 for name in RULE_NAMES}
    assert err == ""


def test_command_line(tmp_path):
    clean = write(tmp_path, clean_shapes(), "clean.gds")
    result = subprocess.run([sys.executable, SCRIPT, clean], capture_output=True, text=True,
                            check=False, timeout=60)
    assert result.returncode == 0
    assert result.stdout.splitlines() == [f"{name} = 0" for name in RULE_NAMES]

    failing = write(tmp_path, facing_lines(**TM2), "failing.gds")
    result = subprocess.run([sys.executable, SCRIPT, failing], capture_output=True, text=True,
                            check=False, timeout=60)
    assert result.returncode == 1
    assert "TM2.bR = 1" in result.stdout.splitlines()


# inputs that cannot be checked

def assert_cannot_check(path, capsys, message):
    code, counts, err = check(path, capsys)
    assert code == 2
    assert counts == {}
    assert message in err


def test_missing_file_fails(tmp_path, capsys):
    assert_cannot_check(str(tmp_path / "absent.gds"), capsys, "no such file")


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
    assert_cannot_check(str(path), capsys, "unreadable layout")


def test_file_without_cells_fails(tmp_path, capsys):
    path = str(tmp_path / "nocell.gds")
    gdstk.Library().write_gds(path)
    assert_cannot_check(path, capsys, "found 0")


def test_several_top_cells_fail(tmp_path, capsys):
    library = gdstk.Library()
    for name in ("A", "B"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=8, datatype=0))
    path = str(tmp_path / "twotops.gds")
    library.write_gds(path)
    assert_cannot_check(path, capsys, "found 2")


def test_empty_top_cell_fails(tmp_path, capsys):
    assert_cannot_check(write(tmp_path, []), capsys, "nothing drawn")


def test_other_layers_only_fail(tmp_path, capsys):
    shapes = [((99, 0), (0.0, 0.0, 1.0, 1.0)), ((8, 25), (0.0, 0.0, 1.0, 1.0))]
    assert_cannot_check(write(tmp_path, shapes), capsys, "nothing drawn")


def test_command_line_without_file_fails():
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            check=False, timeout=60)
    assert result.returncode == 2
    assert result.stdout == ""
