import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rowarray  # noqa: E402

CHECK = Path(__file__).resolve().parent / "rowarray.py"
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rowarray"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

LAYER_NAMES = ("activ_drw", "psd_drw", "nwell_drw", "thickgateox_drw", "prboundary_drw")
LAYERS = rowarray.kit_layers(LAYER_NAMES)
RULES = rowarray.kit_rules(["TGO_a", "NW_e1", "grid"])
TGO_A = float(RULES["TGO_a"])
NW_E1 = float(RULES["NW_e1"])
GRID = float(RULES["grid"])

HEIGHT = 6.30
STRIPE = 0.15  # half height of the tie stripes
WIDTHS = {"a": 0.96, "b": 1.44, "t": 0.48}  # t is the tap

# the placer's orientations
TRANSFORMS = {"R0": db.DTrans.R0, "MY": db.DTrans.M90, "MX": db.DTrans.M0, "MXY": db.DTrans.R180}


# DRAWING

def draw_cell(folder, name, oxide=(TGO_A, TGO_A, TGO_A), nwell=(NW_E1, NW_E1), boundary=True):
    """A tapped cell like the template's: tie stripes on both rails, wells and ThickGateOx.
    oxide gives the ThickGateOx beyond the stripes at the bottom, the top and each side,
    nwell the NWell beyond the N+ stripe at the top and each side."""
    width = WIDTHS[name]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, top))

    bottom_oxide, top_oxide, side_oxide = oxide
    top_well, side_well = nwell
    box("activ_drw", 0, -STRIPE, width, STRIPE)
    box("psd_drw", 0, -STRIPE - 0.18, width, STRIPE + 0.18)
    box("activ_drw", 0, HEIGHT - STRIPE, width, HEIGHT + STRIPE)
    box("nwell_drw", -side_well, 2.48, width + side_well, HEIGHT + STRIPE + top_well)
    box("thickgateox_drw", -side_oxide, -STRIPE - bottom_oxide, width + side_oxide, HEIGHT + STRIPE + top_oxide)
    if boundary:
        box("prboundary_drw", 0, 0, width, HEIGHT)
    layout.write(str(folder / f"{name}.gds"))


@pytest.fixture
def cells(tmp_path):
    for name in WIDTHS:
        draw_cell(tmp_path, name)
    return tmp_path


def array_from_gds(path):
    """Every instance of the written array as (row, cell, orientation, placed boundary)."""
    layout = db.Layout()
    layout.read(str(path))
    boundary = layout.find_layer(*LAYERS["prboundary_drw"])
    names = {code.rot: name for name, code in TRANSFORMS.items()}
    placed = []
    for instance in layout.cell(rowarray.TOP).each_inst():
        box = instance.dcplx_trans * instance.cell.dbbox_per_layer(boundary)
        placed.append((round(box.bottom / HEIGHT), instance.cell.name, names[instance.dcplx_trans.rot()], box))
    return sorted(placed, key=lambda entry: (entry[0], entry[3].left))


def build_and_measure(folder, names=("a", "t")):
    layout, top, placements = rowarray.build_array(list(names), folder, "t")
    layers = rowarray.kit_layers(["activ_drw", "thickgateox_drw", "nwell_drw", "psd_drw"])
    return rowarray.measure(layout, top, layers, RULES), placements


# ARRAY

def test_rows_of_every_cell_in_both_orientations_beside_taps(cells, tmp_path):
    layout, top, _ = rowarray.build_array(["a", "t", "b"], cells, "t")
    layout.write(str(tmp_path / "array.gds"))
    placed = array_from_gds(tmp_path / "array.gds")

    assert {entry[0] for entry in placed} == {0, 1, 2}
    for row in range(3):
        own, mirrored = ("MX", "MXY") if row % 2 else ("R0", "MY")
        entries = [entry for entry in placed if entry[0] == row]
        assert [(cell, orientation) for _, cell, orientation, _ in entries] == [
            ("t", own),
            ("a", own), ("t", own), ("a", mirrored), ("t", own),
            ("t", own), ("t", own), ("t", mirrored), ("t", own),
            ("b", own), ("t", own), ("b", mirrored), ("t", own),
        ]
        boxes = [entry[3] for entry in entries]
        assert boxes[0].left == 0
        for before, after in zip(boxes, boxes[1:]):
            assert after.left == pytest.approx(before.right, abs=1e-9)
        for box in boxes:
            assert (box.bottom, box.top) == pytest.approx((row * HEIGHT, (row + 1) * HEIGHT), abs=1e-9)

    # a flipped row has its origin on its upper edge
    instances = {(round(instance.dcplx_trans.disp.y, 6), instance.dcplx_trans.rot())
                 for instance in top.each_inst()}
    assert instances == {
        (0.0, db.DTrans.R0.rot), (0.0, db.DTrans.M90.rot),
        (round(2 * HEIGHT, 6), db.DTrans.M0.rot), (round(2 * HEIGHT, 6), db.DTrans.R180.rot),
        (round(2 * HEIGHT, 6), db.DTrans.R0.rot), (round(2 * HEIGHT, 6), db.DTrans.M90.rot),
    }


def test_missing_cell_gds_fails(cells):
    with pytest.raises(rowarray.CheckError, match="not found"):
        rowarray.build_array(["a", "missing"], cells, "t")


def test_gds_without_boundary_fails(cells):
    draw_cell(cells, "b", boundary=False)
    with pytest.raises(rowarray.CheckError, match="no PR boundary"):
        rowarray.build_array(["a", "b"], cells, "t")


# EDGE MEASURE

EDGES = {
    # name: drawing options of the short cell, rule, where the shortfalls must lie
    "oxide bottom": ({"oxide": (TGO_A - GRID, TGO_A, TGO_A)}, "TGO.a", "bottom"),
    "oxide side": ({"oxide": (TGO_A, TGO_A, TGO_A - GRID)}, "TGO.a", "ends"),
    "well top": ({"nwell": (NW_E1 - GRID, NW_E1)}, "NW.e1", "top"),
    "well side": ({"nwell": (NW_E1, NW_E1 - GRID)}, "NW.e1", "ends"),
}


def test_edges_exactly_at_the_rules_pass(cells):
    shortfalls, _ = build_and_measure(cells)
    assert shortfalls == []


@pytest.mark.parametrize("edge", EDGES)
def test_edge_one_grid_step_short_fails(cells, edge):
    options, rule, side = EDGES[edge]
    for name in ("a", "t"):
        draw_cell(cells, name, **options)
    shortfalls, placements = build_and_measure(cells)
    assert shortfalls
    width = max(placement.box.right for placement in placements)
    bound = TGO_A if rule == "TGO.a" else NW_E1
    for shortfall in shortfalls:
        assert shortfall.rule == rule
        assert shortfall.distance == pytest.approx(bound - GRID, abs=1e-9)
        box = shortfall.box
        if side == "bottom":
            assert box.top <= 0
            assert "row 0 " in rowarray.place(box, placements)
        elif side == "top":
            assert box.bottom >= 3 * HEIGHT
            assert "row 2 " in rowarray.place(box, placements)
        else:
            assert box.right <= 1e-9 or box.left >= width - 1e-9
    if side == "ends":
        assert {shortfall.box.left < 0 for shortfall in shortfalls} == {True, False}


def test_stripe_crossing_the_oxide_edge_fails(cells):
    for name in ("a", "t"):
        draw_cell(cells, name, oxide=(-STRIPE, TGO_A, TGO_A))
    shortfalls, _ = build_and_measure(cells)
    assert any(shortfall.what == "Activ outside ThickGateOx" for shortfall in shortfalls)
    assert {shortfall.rule for shortfall in shortfalls} == {"TGO.a"}


def test_tie_crossing_the_well_edge_fails(cells):
    for name in ("a", "t"):
        draw_cell(cells, name, nwell=(-STRIPE, NW_E1))
    shortfalls, _ = build_and_measure(cells)
    assert any(shortfall.what == "N+ tie Activ outside NWell" for shortfall in shortfalls)
    assert {shortfall.rule for shortfall in shortfalls} == {"NW.e1"}


# RESULT DATABASE

def test_database_markers_have_rule_and_place():
    markers = rowarray.read_markers(CASES / "marker.xml")
    assert [(marker.rule, marker.cell) for marker in markers] == [("NW.b1", rowarray.TOP)]
    assert markers[0].box == db.DBox(2.88, 2.48, 3.2, 7.07)


@pytest.mark.parametrize("case", ["garbled.xml", "other_top.xml", "missing.xml"])
def test_bad_database_fails(case):
    with pytest.raises(rowarray.CheckError):
        rowarray.read_markers(CASES / case)


# RUNS WITH A FAKE RUNNER

@pytest.fixture
def fake_kit(tmp_path):
    kit = tmp_path / "pdk"
    (kit / rowarray.RUNNER).parent.mkdir(parents=True)
    shutil.copy(CASES / "fake_run_drc.py", kit / rowarray.RUNNER)
    for path in (rowarray.LAYERS, rowarray.RULES):
        (kit / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(rowarray.kit_root() / path, kit / path)
    environment = dict(os.environ, PDK_ROOT=str(kit), FAKE_DATABASE=str(CASES / "clean.xml"))
    for variable in ("FAKE_CODE", "FAKE_DECKS"):
        environment.pop(variable, None)
    return kit, environment


def run_check(folder, work, environment):
    command = [PYTHON, str(CHECK), "a", "t", "--gds-dir", str(folder), "--tap", "t", "--work", str(work)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout


def test_clean_run_passes_with_both_decks_and_no_density(cells, tmp_path, fake_kit):
    code, out = run_check(cells, tmp_path / "work", fake_kit[1])
    assert code == 0, out
    assert out.strip().splitlines()[-1].startswith("rowarray PASS")
    arguments = (tmp_path / "work" / "drc" / "fake_arguments").read_text().split()
    assert "--no_density" in arguments and "--mp=1" in arguments and "--density_thr=1" in arguments
    assert "--disable_extra_rules" not in arguments


@pytest.mark.parametrize("change, message", [
    ({"FAKE_CODE": "3"}, "exited with code 3 without a marker"),
    ({"FAKE_DATABASE": ""}, "wrote no rowarray_rowarray_full.lyrdb"),
    ({"FAKE_DATABASE": str(CASES / "garbled.xml")}, "cannot read"),
    ({"FAKE_DECKS": "main"}, "deck sg13g2_maximal did not finish"),
])
def test_failed_runner_fails(cells, tmp_path, fake_kit, change, message):
    code, out = run_check(cells, tmp_path / "work", dict(fake_kit[1], **change))
    assert code == 1, out
    assert message in out.strip().splitlines()[-1]


def test_marker_fails_with_rule_and_place(cells, tmp_path, fake_kit):
    environment = dict(fake_kit[1], FAKE_DATABASE=str(CASES / "marker.xml"), FAKE_CODE="1")
    code, out = run_check(cells, tmp_path / "work", environment)
    assert code == 1, out
    assert "DRC NW.b1: cell rowarray at (2.880, 2.480; 3.200, 7.070) um, row 0 t R0" in out
    assert out.strip().splitlines()[-1] == "rowarray FAIL: 1 DRC markers"


def test_rule_file_without_value_fails(cells, tmp_path, fake_kit):
    kit, environment = fake_kit
    rules = kit / rowarray.RULES
    rules.write_text(rules.read_text().replace('"NW_e1"', '"NW_e1_gone"'))
    code, out = run_check(cells, tmp_path / "work", environment)
    assert code == 1, out
    assert "holds no positive value NW_e1" in out


# KIT RUN

def test_built_cells_pass_the_kit_drc_and_the_edge_measure(tmp_path):
    # the kit's two decks on the array of the build take about 30 s on one core
    command = [PYTHON, str(CHECK), "--work", str(tmp_path / "work")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
