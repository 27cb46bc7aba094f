import math
import os
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import separation  # noqa: E402
from drawing import (  # noqa: E402
    ACTIV, CONT, GATPOLY, HEIGHT, METAL1, METAL1_PIN, METAL1_TEXT, NWELL, PRBOUNDARY, PSD, SITE, SUBSTRATE, TEXT, THICKGATEOX,
)

CHECK = Path(__file__).resolve().parent / "separation.py"
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "separation"
BUILT = ROOT / "build"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

DUO_WIDTH = 4.80

# duo's transistors by drain net: activ and gate (left, bottom, right, top in um), source contact, strap
TRANSISTORS = {
    "A": ((0.40, 0.60, 1.90, 1.60), (0.925, 0.42, 1.375, 1.78), (0.58, 0.72), (0.0, 0.95)),
    "B": ((2.70, 0.60, 4.20, 1.20), (3.225, 0.42, 3.675, 1.38), (2.88, 0.72), (0.0, 0.95)),
    "C": ((2.70, 4.00, 4.20, 5.20), (3.30, 3.82, 3.70, 5.38), (2.92, 4.80), (4.70, 6.30)),
}

# stands in for the kit's runner: notes its call and copies the named files into its run folder
FAKE_RUNNER = """\
import os, shutil, sys, time
from pathlib import Path
options = dict(a[2:].split("=", 1) for a in sys.argv[1:] if "=" in a)
base = Path(options["layout"]).name.split(".")[0]
run = Path(options["run_dir"])
with open(run / "fake_runs", "a") as runs:
    runs.write(" ".join(sys.argv[1:]) + "\\n")
time.sleep(float(os.environ.get("FAKE_SLEEP", "0")))
for variable, suffix in (("FAKE_LOG", ".log"), ("FAKE_LVSDB", ".lvsdb")):
    if os.environ.get(variable):
        shutil.copy(os.environ[variable], run / (base + suffix))
sys.exit(int(os.environ.get("FAKE_CODE", "0")))
"""


# DRAWING

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))

    def frame(self, width):
        """Boundary, wells, rails and the labelled tie stripes under the rails."""
        self.box(THICKGATEOX, -0.27, -0.42, width + 0.27, 6.72)
        self.box(PRBOUNDARY, 0, 0, width, HEIGHT)
        self.box(NWELL, -0.62, 2.48, width + 0.62, 7.07)
        for y, name in ((0, "VSS"), (HEIGHT, "VDD")):
            self.box(METAL1, 0, y - 0.22, width, y + 0.22)
            self.box(METAL1_PIN, 0, y - 0.22, width, y + 0.22)
            self.label(METAL1_TEXT, name, width / 2, y)
            self.box(ACTIV, 0, y - 0.15, width, y + 0.15)
            for k in range(round(width / SITE)):
                x = 0.24 + SITE * k
                self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(PSD, -0.075, -0.18, width + 0.075, 0.18)
        self.box(SUBSTRATE, -0.075, -0.18, width + 0.075, 0.18)
        self.label(TEXT, "sub!", width / 2, 0)
        self.label(TEXT, "well", width / 2, HEIGHT)

    def write(self, path):
        self.layout.write(str(path))
        return path


def draw_duo(path):
    """Two nMOS and one pMOS, each source on its rail and each drain on a net of its own."""
    drawing = Drawing("duo")
    drawing.frame(DUO_WIDTH)
    drawing.box(PSD, 2.52, 3.82, 4.38, 5.38)

    for activ, gate, (x, y), (low, high) in TRANSISTORS.values():
        drawing.box(ACTIV, *activ)
        drawing.box(GATPOLY, *gate)
        drawing.box(CONT, x, y, x + 0.16, y + 0.16)
        drawing.box(METAL1, x - 0.03, low, x + 0.19, high)
    return drawing.write(path)


def drain(net):
    """The drain of a transistor of duo, its activ right of its gate."""
    (_, bottom, right, top), (_, _, gate_right, _), _, _ = TRANSISTORS[net]
    return gate_right, bottom, right, top


def region(*boxes):
    result = db.Region()
    for left, bottom, right, top in boxes:
        result.insert(db.Box(left, bottom, right, top))
    return result


def pair(first, second, bound):
    return separation.Pair(1, first, second, Fraction(bound), bound)


# RUNS

def run_check(inputs, work, environment=None, extra=(), pairs=None, gds=None, cdl=None):
    command = [PYTHON, str(CHECK), "--gds", str(gds or inputs["gds"]), "--cdl", str(cdl or inputs["cdl"]),
               "--cell", "duo", "--pairs", str(pairs or inputs["pairs"]), "--work", str(work), *extra]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout


def table_rows(out):
    rows = {}
    for line in out.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(cells) == 5 and cells[0] not in ("net a", "---"):
            rows[(cells[0], cells[1])] = (cells[3], cells[4])
    return rows


def measured(out):
    return "| net a |" in out


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    return {
        "gds": draw_duo(folder / "duo.gds"),
        "cdl": CASES / "duo.cdl",
        "pairs": CASES / "duo.pairs",
    }


@pytest.fixture
def fake_kit(tmp_path):
    runner = tmp_path / "pdk" / separation.RUNNER
    runner.parent.mkdir(parents=True)
    runner.write_text(FAKE_RUNNER)
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))
    for variable in ("FAKE_LOG", "FAKE_LVSDB", "FAKE_CODE", "FAKE_SLEEP"):
        environment.pop(variable, None)
    match = tmp_path / "match.log"
    match.write_text(separation.kitlvs.MATCH_TEXT + "\n")
    mismatch = tmp_path / "mismatch.log"
    mismatch.write_text(separation.kitlvs.MISMATCH_TEXT + "\n")
    return {"environment": environment, "match": match, "mismatch": mismatch}


@pytest.fixture(scope="module")
def duo_run(inputs, tmp_path_factory):
    folder = tmp_path_factory.mktemp("duo")
    report = folder / "report.md"
    code, out = run_check(inputs, folder / "work", extra=["--report", str(report)])
    lvsdb = folder / "work" / "duo.lvsdb"
    return {"code": code, "out": out, "report": report, "lvsdb": lvsdb}


@pytest.fixture(scope="module")
def duo_xref(duo_run):
    assert "comparison: netlists match" in duo_run["out"], duo_run["out"]
    return separation.read_cross_reference(duo_run["lvsdb"], "duo")


def measure_duo(duo_xref, pairs):
    lvs, circuit, net_pairs = duo_xref
    return separation.measure(lvs, circuit, net_pairs, pairs, "duo.lvsdb")


# KIT RUNS

def test_duo_table(duo_run):
    out = duo_run["out"]
    assert duo_run["code"] != 0, out
    assert "comparison: netlists match" in out
    assert table_rows(out) == {
        ("A", "B"): ("1.775", "ok"),
        ("C", "B"): ("2.800", "short"),
        ("A", "C"): ("3.000", "ok"),
    }
    assert out.strip().endswith("separation FAIL: 1 of 3 pairs short")
    assert table_rows(duo_run["report"].read_text()) == table_rows(out)


def test_duo_distances_are_the_drawn_ones(duo_xref):
    a_left, a_bottom, a_right, a_top = drain("A")
    b_left, b_bottom, b_right, b_top = drain("B")
    c_left, c_bottom, c_right, c_top = drain("C")
    expected = {
        ("A", "B"): b_left - a_right,
        ("B", "C"): c_bottom - b_top,
        ("A", "C"): math.hypot(c_left - a_right, c_bottom - a_top),
    }
    rows = measure_duo(duo_xref, [pair(first, second, "1") for first, second in expected])
    for row, distance in zip(rows, expected.values()):
        assert row.distance == pytest.approx(distance, abs=1e-9)


def test_pairs_in_both_orders_agree(duo_xref):
    forward = measure_duo(duo_xref, [pair("A", "B", "2"), pair("B", "C", "2.8"), pair("A", "C", "3.001")])
    backward = measure_duo(duo_xref, [pair("B", "A", "2"), pair("C", "B", "2.8"), pair("C", "A", "3.001")])
    assert [(row.distance, row.shown, row.short) for row in forward] == \
        [(row.distance, row.shown, row.short) for row in backward]
    assert [row.short for row in forward] == [True, False, True]


def test_just_short_fails_and_just_at_passes(duo_xref):
    for first, second, at, beyond in (("A", "B", "1.775", "1.776"), ("B", "C", "2.8", "2.801"),
                                      ("A", "C", "3.000", "3.001")):
        at_row, beyond_row = measure_duo(duo_xref, [pair(first, second, at), pair(first, second, beyond)])
        assert not at_row.short
        assert beyond_row.short


def test_net_absent_from_cross_reference_fails(duo_xref):
    lvs, circuit, net_pairs = duo_xref
    with pytest.raises(separation.CheckError, match="net Z of the cell is absent"):
        separation.layout_nets(net_pairs, ["A", "Z"], "duo.lvsdb")
    with pytest.raises(separation.CheckError, match="absent"):
        measure_duo(duo_xref, [pair("A", "Z", "1")])


def test_ambiguous_or_unpaired_net_fails(duo_xref):
    lvs, circuit, net_pairs = duo_xref
    layout, _ = net_pairs["A"]
    guessed = dict(net_pairs)
    guessed["A"] = (layout, db.NetlistCrossReference.MatchWithWarning)
    with pytest.raises(separation.CheckError, match="net A of the cell is not matched without ambiguity"):
        separation.layout_nets(guessed, ["A", "B"], "duo.lvsdb")
    unpaired = dict(net_pairs)
    unpaired["B"] = (None, db.NetlistCrossReference.NoMatch)
    with pytest.raises(separation.CheckError, match="net B of the cell has no layout net"):
        separation.layout_nets(unpaired, ["A", "B"], "duo.lvsdb")


def test_failing_comparison_never_measures(inputs, tmp_path):
    code, out = run_check(inputs, tmp_path / "work", cdl=CASES / "duo_mismatch.cdl")
    assert code != 0
    assert "separation FAIL: netlists do not match" in out
    assert not measured(out)


def test_built_hvstahl_compares_and_measures_every_pair(tmp_path):
    gds, cdl = BUILT / "gds" / "hvstahl.gds", BUILT / "cdl" / "hvstahl.cdl"
    assert gds.is_file() and cdl.is_file(), "run make cells first"
    pairs = ROOT / "cells" / "hvstahl.pairs"
    command = [PYTHON, str(CHECK), "--gds", str(gds), "--cdl", str(cdl), "--cell", "hvstahl",
               "--pairs", str(pairs), "--work", str(tmp_path / "work")]
    out = subprocess.run(command, capture_output=True, text=True).stdout
    assert "comparison: netlists match" in out, out
    expected = [line.split()[:2] for line in pairs.read_text().splitlines()
                if line.strip() and not line.startswith("#")]
    assert list(table_rows(out)) == [tuple(names) for names in expected]
    assert all(float(distance) > 0 for distance, _ in table_rows(out).values())


# FAKE KIT RUNS

def test_missing_gds_fails(inputs, fake_kit, tmp_path):
    code, out = run_check(inputs, tmp_path / "work", fake_kit["environment"], gds=tmp_path / "absent.gds")
    assert code != 0
    assert "separation FAIL: GDS" in out
    assert not (tmp_path / "work" / "fake_runs").exists()
    assert not measured(out)


def test_garbled_gds_fails(inputs, fake_kit, tmp_path):
    garbled = tmp_path / "duo.gds"
    garbled.write_bytes(b"\0\6\0\2\0\3not a stream")
    code, out = run_check(inputs, tmp_path / "work", fake_kit["environment"], gds=garbled)
    assert code != 0
    assert f"separation FAIL: cannot read {garbled}" in out
    assert not (tmp_path / "work" / "fake_runs").exists()


def test_garbled_pairs_file_fails_before_the_run(inputs, fake_kit, tmp_path):
    code, out = run_check(inputs, tmp_path / "work", fake_kit["environment"], pairs=CASES / "garbled.pairs")
    assert code != 0
    assert f"separation FAIL: {CASES / 'garbled.pairs'}:2: expected NET_A NET_B MIN_UM" in out
    assert not (tmp_path / "work" / "fake_runs").exists()
    assert not measured(out)


def test_garbled_cdl_fails_before_the_run(inputs, fake_kit, tmp_path):
    garbled = tmp_path / "duo.cdl"
    garbled.write_text((CASES / "duo.cdl").read_text().replace("w=0.6u", "w=0.6#u"))
    code, out = run_check(inputs, tmp_path / "work", fake_kit["environment"], cdl=garbled)
    assert code != 0
    assert f"separation FAIL: cannot read {garbled}: line 4: bad parameter w=0.6#u" in out
    assert not (tmp_path / "work" / "fake_runs").exists()


def test_missing_cross_reference_fails(inputs, fake_kit, tmp_path):
    environment = dict(fake_kit["environment"], FAKE_LOG=str(fake_kit["match"]))
    code, out = run_check(inputs, tmp_path / "work", environment)
    assert code != 0
    assert "wrote no duo.lvsdb" in out
    assert not measured(out)
    runs = (tmp_path / "work" / "fake_runs").read_text()
    assert f"--layout={inputs['gds']}" in runs and f"--netlist={inputs['cdl']}" in runs
    assert "--topcell=duo" in runs and "--run_mode=flat" in runs


def test_stale_cross_reference_is_not_reused(inputs, fake_kit, duo_run, tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    (work / "duo.lvsdb").write_bytes(duo_run["lvsdb"].read_bytes())
    environment = dict(fake_kit["environment"], FAKE_LOG=str(fake_kit["match"]))
    code, out = run_check(inputs, work, environment)
    assert code != 0
    assert "wrote no duo.lvsdb" in out


def test_mismatch_in_log_fails(inputs, fake_kit, duo_run, tmp_path):
    environment = dict(fake_kit["environment"], FAKE_LOG=str(fake_kit["mismatch"]),
                       FAKE_LVSDB=str(duo_run["lvsdb"]))
    code, out = run_check(inputs, tmp_path / "work", environment)
    assert code != 0
    assert "separation FAIL: netlists do not match" in out
    assert not measured(out)


def test_log_without_result_fails(inputs, fake_kit, duo_run, tmp_path):
    silent = tmp_path / "silent.log"
    silent.write_text("LVS Total Run time 2.3 seconds\n")
    environment = dict(fake_kit["environment"], FAKE_LOG=str(silent), FAKE_LVSDB=str(duo_run["lvsdb"]))
    code, out = run_check(inputs, tmp_path / "work", environment)
    assert code != 0
    assert "no comparison result" in out
    assert not measured(out)


def test_runner_crash_fails(inputs, fake_kit, duo_run, tmp_path):
    environment = dict(fake_kit["environment"], FAKE_LOG=str(fake_kit["match"]),
                       FAKE_LVSDB=str(duo_run["lvsdb"]), FAKE_CODE="3")
    code, out = run_check(inputs, tmp_path / "work", environment)
    assert code != 0
    assert "exited with code 3" in out
    assert not measured(out)


def test_garbled_cross_reference_fails(inputs, fake_kit, tmp_path):
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n C(duo\n")
    environment = dict(fake_kit["environment"], FAKE_LOG=str(fake_kit["match"]), FAKE_LVSDB=str(garbled))
    code, out = run_check(inputs, tmp_path / "work", environment)
    assert code != 0
    assert "cannot read" in out
    assert not measured(out)


@pytest.mark.parametrize("section", ["Z(", "H("])
def test_cross_reference_without_its_section_fails(inputs, fake_kit, duo_run, tmp_path, section):
    text = duo_run["lvsdb"].read_text()
    assert f"\n{section}\n" in text
    cut = tmp_path / "cut.lvsdb"
    cut.write_text(text[:text.index(f"\n{section}\n") + 1])
    environment = dict(fake_kit["environment"], FAKE_LOG=str(fake_kit["match"]), FAKE_LVSDB=str(cut))
    code, out = run_check(inputs, tmp_path / "work", environment)
    assert code != 0
    assert "holds no cross-reference" in out
    assert not measured(out)


def test_cross_reference_of_another_cell_fails(inputs, fake_kit, duo_run, tmp_path):
    other = tmp_path / "other.cdl"
    other.write_text((CASES / "duo.cdl").read_text().replace("duo", "trio"))
    environment = dict(fake_kit["environment"], FAKE_LOG=str(fake_kit["match"]), FAKE_LVSDB=str(duo_run["lvsdb"]))
    gds = tmp_path / "trio.gds"
    layout = db.Layout()
    layout.read(str(inputs["gds"]))
    layout.cell("duo").name = "trio"
    layout.write(str(gds))
    command = [PYTHON, str(CHECK), "--gds", str(gds), "--cdl", str(other), "--cell", "trio",
               "--pairs", str(inputs["pairs"]), "--work", str(tmp_path / "work")]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "holds no layout circuit trio" in result.stdout
    assert not measured(result.stdout)


def test_missing_pdk_root_fails(inputs, fake_kit, tmp_path):
    environment = dict(fake_kit["environment"])
    environment.pop("PDK_ROOT")
    code, out = run_check(inputs, tmp_path / "work", environment)
    assert code != 0
    assert "PDK_ROOT is not set" in out


def test_stale_report_is_removed_by_a_failed_run(inputs, fake_kit, tmp_path):
    report = tmp_path / "report.md"
    report.write_text("| A | B | 1.775 | 1.775 | ok |\n")
    code, out = run_check(inputs, tmp_path / "work", fake_kit["environment"], extra=["--report", str(report)],
                          gds=tmp_path / "absent.gds")
    assert code != 0
    assert not report.exists()


def test_hung_run_is_stopped(inputs, fake_kit, tmp_path, monkeypatch):
    for name, value in fake_kit["environment"].items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("FAKE_SLEEP", "60")
    monkeypatch.setattr(separation.kitlvs, "LVS_TIMEOUT", 1)
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(separation.CheckError, match="did not finish within 1 s"):
        separation.run_kit_lvs(inputs["gds"], inputs["cdl"], "duo", work)


# PAIRS FILE

NETS = {"A", "B", "C", "VDD", "VSS"}


def read(tmp_path, text):
    path = tmp_path / "cell.pairs"
    path.write_text(text)
    return separation.read_pairs(path, NETS), path


def test_pairs_are_read_with_comments_and_blank_lines(tmp_path):
    pairs, _ = read(tmp_path, "# critical pairs\n\nA B 1.5\n  c a 2\n")
    assert [(p.line, p.first, p.second, p.bound, p.text) for p in pairs] == [
        (3, "A", "B", Fraction(3, 2), "1.5"), (4, "c", "a", Fraction(2), "2")]


@pytest.mark.parametrize("line, reason", [
    ("A B", "expected NET_A NET_B MIN_UM, found 'A B'"),
    ("A B 1.0 extra", "expected NET_A NET_B MIN_UM, found 'A B 1.0 extra'"),
    ("A B 1.0 # note", "expected NET_A NET_B MIN_UM, found 'A B 1.0 # note'"),
    ("A Z 1.0", "unknown net Z"),
    ("X Y 1.0", "unknown net X, Y"),
    ("A A 1.0", "net A is paired with itself"),
    ("A B wide", "separation 'wide' is not a number"),
    ("A B 1.0um", "separation '1.0um' is not a number"),
    ("A B nan", "separation 'nan' is not a number"),
    ("A B inf", "separation 'inf' is not a number"),
    ("A B 1e3", "separation '1e3' is not a number"),
    ("A B 0", "separation 0 is not positive"),
    ("A B 0.000", "separation 0.000 is not positive"),
    ("A B -1.5", "separation -1.5 is not positive"),
])
def test_bad_line_fails_with_file_line_and_reason(tmp_path, line, reason):
    path = tmp_path / "cell.pairs"
    path.write_text(f"A C 1.0\n{line}\n")
    with pytest.raises(separation.CheckError) as caught:
        separation.read_pairs(path, NETS)
    assert str(caught.value) == f"{path}:2: {reason}"


@pytest.mark.parametrize("repeat", ["A B 2.0", "B A 1.0", "b a 1.0"])
def test_repeated_pair_fails_in_either_order(tmp_path, repeat):
    path = tmp_path / "cell.pairs"
    path.write_text(f"A B 1.0\n# again\n{repeat}\n")
    with pytest.raises(separation.CheckError) as caught:
        separation.read_pairs(path, NETS)
    assert str(caught.value).startswith(f"{path}:3: pair ")
    assert str(caught.value).endswith("repeats line 1")


def test_every_bad_line_is_named(tmp_path):
    path = tmp_path / "cell.pairs"
    path.write_text("A B 1\nA Z 1\nA C -1\n")
    with pytest.raises(separation.CheckError) as caught:
        separation.read_pairs(path, NETS)
    assert str(caught.value) == f"{path}:2: unknown net Z; {path}:3: separation -1 is not positive"


@pytest.mark.parametrize("text", ["", "# nothing\n\n"])
def test_file_without_pairs_fails(tmp_path, text):
    path = tmp_path / "cell.pairs"
    path.write_text(text)
    with pytest.raises(separation.CheckError, match="holds no pair"):
        separation.read_pairs(path, NETS)


def test_unreadable_pairs_file_fails(tmp_path):
    path = tmp_path / "cell.pairs"
    path.write_bytes(b"A B \xff\n")
    with pytest.raises(separation.CheckError, match="cannot read"):
        separation.read_pairs(path, NETS)


def test_cell_nets_come_from_the_cdl():
    nets = separation.cell_nets(CASES / "duo.cdl", "duo")
    assert nets == {"A", "B", "C", "G1", "G2", "G3", "VDD", "VSS", "WELL", "SUB!"}
    with pytest.raises(separation.CheckError, match="holds no subcircuit trio"):
        separation.cell_nets(CASES / "duo.cdl", "trio")


# DISTANCE

@pytest.mark.parametrize("first, second, expected", [
    ((0, 0, 100, 100), (250, 0, 300, 100), 150),  # side by side
    ((0, 0, 100, 100), (40, 370, 60, 400), 270),  # one above the other
    ((0, 0, 100, 100), (400, 500, 450, 550), 500),  # corner to corner, 300 by 400
    ((0, 0, 100, 100), (130, 170, 150, 200), math.hypot(30, 70)),  # corner to corner, off the grid
    ((0, 0, 100, 100), (100, 0, 200, 100), 0),  # touching
    ((0, 0, 100, 100), (50, 50, 200, 200), 0),  # overlapping
    ((0, 0, 300, 300), (100, 100, 200, 200), 0),  # one inside the other
])
def test_distance_of_drawn_boxes(first, second, expected):
    squared = separation.squared_distance(region(first), region(second))
    assert math.sqrt(squared) == pytest.approx(expected, abs=1e-9)
    assert separation.squared_distance(region(second), region(first)) == squared


def test_distance_from_a_slanted_edge():
    # a triangle whose hypotenuse runs from (0, 300) to (400, 0), and a box beyond it
    triangle = db.Region(db.Polygon([db.Point(0, 0), db.Point(0, 300), db.Point(400, 0)]))
    box = region((400, 300, 500, 400))
    # the box's corner (400, 300) lies 3 * 4 * 100 / 5 = 240 from the hypotenuse
    assert separation.squared_distance(triangle, box) == Fraction(240 * 240)


def test_least_distance_of_pieces_in_both_orders():
    near, far = (0, 0, 100, 100), (-300, 1000, -200, 1100)  # 300 and 600 from the other
    other = region((400, 0, 500, 1100))
    for pieces in ((near, far), (far, near)):
        assert separation.squared_distance(region(*pieces), other) == 300 * 300
        assert separation.squared_distance(other, region(*pieces)) == 300 * 300
    unequal = [region((0, 0, 100, 100)), region((700, 0, 800, 100))]
    middle = region((300, 0, 400, 100))  # 200 from the first, 300 from the second
    assert separation.squared_distance(unequal[0] + unequal[1], middle) == 200 * 200
    assert separation.squared_distance(unequal[1] + unequal[0], middle) == 200 * 200


def test_segment_distance_picks_the_nearer_end_in_both_orders():
    edge = db.Edge(0, 0, 0, 1000)
    near_first = db.Edge(100, 1200, 400, 1600)  # its first end 100 by 200 from (0, 1000)
    near_second = db.Edge(400, 1600, 100, 1200)
    expected = 100 * 100 + 200 * 200
    for first, second in ((edge, near_first), (edge, near_second), (near_first, edge), (near_second, edge)):
        assert separation.segment_distance(first, second) == expected
    # one end of each is the nearer in turn: 50 from the first's end, 80 from the second's
    left = db.Edge(0, 0, 0, 1000)
    right = db.Edge(50, 500, 80, 2000)
    assert separation.segment_distance(left, right) == 50 * 50
    assert separation.segment_distance(right, left) == 50 * 50
    assert separation.segment_distance(db.Edge(0, 0, 0, 1000), db.Edge(80, -500, 50, 500)) == 50 * 50


def test_segment_distance_from_either_end_to_the_middle_of_the_other():
    # the slanted edge ends 100 right of the middle of the upright one; its other end is far off
    upright = db.Edge(0, 0, 0, 1000)
    slanted = db.Edge(100, 500, 500, 2000)
    for near_end in (slanted, db.Edge(slanted.p2, slanted.p1)):
        for other in (upright, db.Edge(upright.p2, upright.p1)):
            assert separation.segment_distance(near_end, other) == 100 * 100
            assert separation.segment_distance(other, near_end) == 100 * 100


def test_point_distance_before_along_and_beyond_a_segment():
    edge = db.Edge(0, 0, 1000, 0)
    assert separation.point_distance(db.Point(-30, 40), edge) == 50 * 50
    assert separation.point_distance(db.Point(500, 70), edge) == 70 * 70
    assert separation.point_distance(db.Point(1060, -80), edge) == 100 * 100
    assert separation.point_distance(db.Point(1060, -80), db.Edge(1000, 0, 0, 0)) == 100 * 100


def test_crossing_segments_are_at_zero():
    assert separation.segment_distance(db.Edge(0, 0, 100, 100), db.Edge(0, 100, 100, 0)) == 0


def test_empty_region_is_refused():
    with pytest.raises(separation.CheckError):
        separation.squared_distance(db.Region(), region((0, 0, 100, 100)))


def test_judge_at_and_short_of_the_bound():
    squared = Fraction(1800 * 1800 + 2400 * 2400)
    assert not separation.judge(pair("A", "C", "3"), squared, 0.001).short
    assert separation.judge(pair("A", "C", "3.001"), squared, 0.001).short
    assert not separation.judge(pair("A", "C", "2.999"), squared, 0.001).short


def test_shown_distance_is_rounded_down_to_the_grid():
    row = separation.judge(pair("A", "C", "0.762"), Fraction(30 * 30 + 70 * 70), 0.001)
    assert row.distance == pytest.approx(math.hypot(0.03, 0.07))
    assert row.shown == "0.076"
    row = separation.judge(pair("A", "C", "3"), Fraction(2999 * 2999 + 1), 0.001)
    assert row.short
    assert row.shown == "2.999"

