import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

# the cases' layouts go into build/, one folder a test
@pytest.fixture
def tmp_path(request):
    folder = ROOT / "build" / "tests" / "check_rules" / request.node.name.replace("[", "_").replace("]", "")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


RULES = ["LU.b"] + [f"M{number}.{letter}" for number in range(1, 6) for letter in "ef"] + ["TM2.bR"]


def clean():
    # one transistor's N+ with its tie, a PMOS in a well with its ntap, and lines at the wide-line limits
    shapes = {
        ACTIV: [(0, 0, 2, 1), (4, 0, 5, 1), (11, 0, 13, 1), (14, 0, 15, 1)],
        PSD: [(3.8, -0.2, 5.2, 1.2), (10.8, -0.2, 13.2, 1.2)],
        CONT: [(4.42, 0.42, 4.58, 0.58), (0.42, 0.42, 0.58, 0.58), (14.42, 0.42, 14.58, 0.58)],
        NWELL: [(10, -1, 16, 3)],
        METALS[1]: [(0, 5, 3, 6), (0, 6.22, 3, 6.42)],
        TOPMETAL2: [(0, 200, 6, 260), (11, 200, 17, 260)],
    }
    for number in range(2, 6):
        shapes[METALS[number]] = [(0, 10 * number, 3, 10 * number + 1), (0, 10 * number + 1.24, 3, 10 * number + 1.44)]
    return shapes


def write(path, shapes, cell="dco_core", child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for pair, boxes in shapes.items():
        index = layout.layer(*pair)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    if child:
        inner = layout.create_cell("inner")
        for pair, boxes in child.items():
            index = layout.layer(*pair)
            for box in boxes:
                inner.shapes(index).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(500, 0))))
    layout.write(str(path))
    return path


def check(path, *options, cell="dco_core"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--cell", cell, *options],
                          capture_output=True, text=True, timeout=120)


def table(output):
    rows = {}
    for line in output.splitlines():
        rule, status, count, worst = line.split(None, 3)
        rows[rule] = (status, int(count), worst)
    return rows


def measured(tmp_path, extra, child=None):
    shapes = clean()
    for pair, boxes in extra.items():
        shapes[pair] = shapes.get(pair, []) + boxes
    run = check(write(tmp_path / "case.gds", shapes, child=child))
    return run, table(run.stdout)


def assert_fails_only(run, rows, rule):
    assert run.returncode == 1, run.stdout + run.stderr
    assert list(rows) == RULES
    failing = [name for name, row in rows.items() if row[0] == "FAIL"]
    assert failing == [rule]
    assert rows[rule][1] >= 1


def assert_passes(run, rows):
    assert run.returncode == 0, run.stdout + run.stderr
    assert list(rows) == RULES
    assert all(row[0] == "pass" and row[1] == 0 for row in rows.values())


def lines(layer, width, space, run, y=100.0):
    return {layer: [(0, y, run, y + width), (0, y + width + space, run, y + 2 * width + space)]}


# clean layout

def test_clean_layout_passes(tmp_path):
    run, rows = measured(tmp_path, {})
    assert_passes(run, rows)
    assert rows["LU.b"][2].startswith("N+ ")


def test_shapes_in_subcells_are_measured(tmp_path):
    run, rows = measured(tmp_path, {}, child=lines(METALS[1], 0.5, 0.2, 2.0))
    assert_fails_only(run, rows, "M1.e")
    assert "(501.000, 100.600)" in rows["M1.e"][2]


# LU.b

def test_nplus_30um_from_a_tie_fails(tmp_path):
    run, rows = measured(tmp_path, {ACTIV: [(35, 0, 36, 1)]})
    assert_fails_only(run, rows, "LU.b")
    distance = float(rows["LU.b"][2].split()[1])
    assert 31.0 <= distance < 31.01


def test_nplus_just_inside_reach_passes(tmp_path):
    run, rows = measured(tmp_path, {ACTIV: [(24.0, 0, 24.9, 1)]})
    assert_passes(run, rows)
    distance = float(rows["LU.b"][2].split()[1])
    assert 19.9 <= distance < 19.91


def test_every_part_of_an_nplus_area_counts(tmp_path):
    # a strip that starts next to the tie and ends beyond the reach
    run, rows = measured(tmp_path, {ACTIV: [(6, 0, 30, 1)]})
    assert_fails_only(run, rows, "LU.b")


def test_reach_is_euclidean(tmp_path):
    run, rows = measured(tmp_path, {ACTIV: [(18, 14, 18.9, 14.9)]})
    assert_passes(run, rows)
    run, rows = measured(tmp_path, {ACTIV: [(19.5, 15.5, 20.5, 16.5)]})
    assert_fails_only(run, rows, "LU.b")


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    run, rows = measured(tmp_path, {ACTIV: [(60, 0, 61, 1)], NWELL: [(59, -1, 62, 2)]})
    assert_passes(run, rows)


def test_layout_without_ties_fails(tmp_path):
    shapes = clean()
    shapes[ACTIV].remove((4, 0, 5, 1))
    run = check(write(tmp_path / "case.gds", shapes))
    rows = table(run.stdout)
    assert_fails_only(run, rows, "LU.b")
    assert rows["LU.b"][1] == 1
    assert rows["LU.b"][2] == "no substrate tie in dco_core, N+ area at (1.000, 0.500)"


def test_pplus_without_contact_is_no_tie(tmp_path):
    shapes = clean()
    shapes[ACTIV] += [(60, 0, 61, 1), (62, 0, 63, 1)]
    shapes[PSD] += [(61.8, -0.2, 63.2, 1.2)]
    run = check(write(tmp_path / "case.gds", shapes))
    assert_fails_only(run, table(run.stdout), "LU.b")


# wide-line spacing

def test_wide_metal1_lines_too_close_fail(tmp_path):
    run, rows = measured(tmp_path, lines(METALS[1], 0.5, 0.2, 2.0))
    assert_fails_only(run, rows, "M1.e")
    assert rows["M1.e"][2].startswith("space 0.200 um over 2.000 um")


@pytest.mark.parametrize("width, space, run_length", [(0.5, 0.22, 2.0), (0.3, 0.2, 2.0), (0.5, 0.2, 1.0)])
def test_metal1_just_inside_passes(tmp_path, width, space, run_length):
    run, rows = measured(tmp_path, lines(METALS[1], width, space, run_length))
    assert_passes(run, rows)


def test_metal1_wide_line_beside_narrow_line_fails(tmp_path):
    layer = METALS[1]
    run, rows = measured(tmp_path, {layer: [(0, 100, 2, 100.5), (0, 100.7, 2, 100.86)]})
    assert_fails_only(run, rows, "M1.e")


@pytest.mark.parametrize("wide_length, verdict", [(0.8, "pass"), (1.5, "FAIL")])
def test_run_counts_only_beside_the_wide_part(tmp_path, wide_length, verdict):
    # one straight edge along a wide stub and its narrow tail, 0.2 um from a narrow line
    boxes = [(0, 99, wide_length, 100), (wide_length, 99.8, 5, 100), (0, 100.2, 5, 100.36)]
    run, rows = measured(tmp_path, {METALS[1]: boxes})
    assert rows["M1.e"][0] == verdict


def test_space_is_measured_to_the_nearest_line(tmp_path):
    # a narrow line between two very wide ones hides them from each other
    layer = METALS[1]
    run, rows = measured(tmp_path, {layer: [(0, 100, 12, 111), (0, 111.18, 12, 111.34), (0, 111.52, 12, 122)]})
    assert run.returncode == 1
    assert rows["M1.f"][1] == 2
    assert rows["M1.f"][2].startswith("space 0.180 um over 12.000 um")


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_wide_upper_metal_lines_too_close_fail(tmp_path, number):
    run, rows = measured(tmp_path, lines(METALS[number], 0.5, 0.22, 2.0))
    assert_fails_only(run, rows, f"M{number}.e")


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("width, space, run_length", [(0.5, 0.24, 2.0), (0.39, 0.22, 2.0), (0.5, 0.22, 1.0)])
def test_upper_metal_just_inside_passes(tmp_path, number, width, space, run_length):
    run, rows = measured(tmp_path, lines(METALS[number], width, space, run_length))
    assert_passes(run, rows)


@pytest.mark.parametrize("number", [1, 2, 3, 4, 5])
def test_very_wide_lines_need_0u6(tmp_path, number):
    run, rows = measured(tmp_path, lines(METALS[number], 11.0, 0.5, 12.0))
    assert_fails_only(run, rows, f"M{number}.f")
    assert rows[f"M{number}.f"][2].startswith("space 0.500 um over 12.000 um")


@pytest.mark.parametrize("number", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("width, space, run_length", [(11.0, 0.6, 12.0), (10.0, 0.5, 12.0), (11.0, 0.5, 10.0)])
def test_very_wide_lines_just_inside_pass(tmp_path, number, width, space, run_length):
    run, rows = measured(tmp_path, lines(METALS[number], width, space, run_length))
    assert_passes(run, rows)


def test_wide_topmetal2_lines_too_close_fail(tmp_path):
    run, rows = measured(tmp_path, lines(TOPMETAL2, 6.0, 4.0, 60.0, y=300))
    assert_fails_only(run, rows, "TM2.bR")
    assert rows["TM2.bR"][2].startswith("space 4.000 um over 60.000 um")


@pytest.mark.parametrize("width, space, run_length", [(6.0, 5.0, 60.0), (5.0, 4.0, 60.0), (6.0, 4.0, 50.0)])
def test_topmetal2_just_inside_passes(tmp_path, width, space, run_length):
    run, rows = measured(tmp_path, lines(TOPMETAL2, width, space, run_length, y=300))
    assert_passes(run, rows)


def test_topmetal2_inside_an_inductor_is_not_checked(tmp_path):
    extra = lines(TOPMETAL2, 6.0, 4.0, 60.0, y=300)
    extra[IND] = [(-5, 295, 65, 325)]
    run, rows = measured(tmp_path, extra)
    assert_passes(run, rows)


def test_metals_above_the_highest_drawn_are_named(tmp_path):
    shapes = clean()
    del shapes[METALS[5]], shapes[TOPMETAL2]
    run = check(write(tmp_path / "case.gds", shapes))
    assert run.returncode == 0
    rows = table(run.stdout)
    assert rows["M5.e"][2] == "no Metal5 in dco_core"
    assert rows["TM2.bR"][2] == "no TopMetal2 in dco_core"


def test_metal_missing_under_a_drawn_one_cannot_run(tmp_path):
    shapes = clean()
    del shapes[METALS[3]]
    run = check(write(tmp_path / "case.gds", shapes))
    assert run.returncode == 2
    assert "has TopMetal2 but no shapes on Metal3 (30/0)" in run.stderr
    assert run.stdout == ""


# report

def test_report_lists_every_violation(tmp_path):
    extra = lines(METALS[1], 0.5, 0.2, 2.0)
    extra[METALS[1]] += [(0, 120, 3, 120.5), (0, 120.7, 3, 121.2)]
    shapes = clean()
    shapes[METALS[1]] += extra[METALS[1]]
    report = tmp_path / "rules.txt"
    run = check(write(tmp_path / "case.gds", shapes), "--report", str(report))
    assert run.returncode == 1
    text = report.read_text().splitlines()
    assert text[1:13] == run.stdout.splitlines()
    details = [line for line in text if line.startswith("M1.e  space")]
    assert len(details) == 2


# inputs that cannot be measured

def test_missing_file_cannot_run(tmp_path):
    run = check(tmp_path / "none.gds")
    assert run.returncode == 2
    assert "no such file" in run.stderr


def test_wrong_cell_cannot_run(tmp_path):
    run = check(write(tmp_path / "case.gds", clean()), cell="dco_other")
    assert run.returncode == 2
    assert "no cell dco_other" in run.stderr


def test_garbled_file_cannot_run(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    run = check(path)
    assert run.returncode == 2
    assert "not a readable layout" in run.stderr


def test_unknown_option_cannot_run(tmp_path):
    run = check(write(tmp_path / "case.gds", clean()), "--threads", "4")
    assert run.returncode == 2
    assert "unrecognized arguments" in run.stderr


@pytest.mark.parametrize("pair, name", [(ACTIV, "Activ"), (PSD, "pSD"), (CONT, "Cont"), (METALS[1], "Metal1")])
def test_missing_layer_cannot_run(tmp_path, pair, name):
    shapes = clean()
    del shapes[pair]
    run = check(write(tmp_path / "case.gds", shapes))
    assert run.returncode == 2
    assert name in run.stderr
    assert run.stdout == ""


def test_report_in_missing_folder_cannot_run(tmp_path):
    run = check(write(tmp_path / "case.gds", clean()), "--report", str(tmp_path / "none" / "rules.txt"))
    assert run.returncode == 2
    assert "folder does not exist" in run.stderr
