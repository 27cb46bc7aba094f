import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest
from klayout import db, lay

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "pictures" / "draw.py"
_spec = importlib.util.spec_from_file_location("draw", SCRIPT)
draw = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(draw)

KIT = {"PDK_ROOT": os.environ.get("PDK_ROOT", "")}
METAL1 = 0x39BFFF  # the kit's Metal1 colour


def make_gds(path, width=1440, height=6300, boundary=True, metal=(8, 0), metal_at=0, text=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    if boundary:
        cell.shapes(layout.layer(189, 0)).insert(db.Box(0, 0, width, height))
    if metal:
        cell.shapes(layout.layer(*metal)).insert(db.Box(0, -220, width, 220).moved(0, metal_at))
    if text:
        cell.shapes(layout.layer(8, 25)).insert(db.Text("VSS", db.Trans(width // 2, 0)))
    layout.write(str(path))
    return path


def values(tmp_path, gds, **changes):
    result = {"gds": str(gds), "cell": "tiny", "out": str(tmp_path / "tiny.png"), "width": "300"}
    result.update(changes)
    return {name: value for name, value in result.items() if value is not None}


def kit_copy(tmp_path, edit):
    source = Path(KIT["PDK_ROOT"]) / draw.LAYER_FILE
    target = tmp_path / "pdk" / draw.LAYER_FILE
    target.parent.mkdir(parents=True)
    target.write_text(edit(source.read_text()))
    return {"PDK_ROOT": str(tmp_path / "pdk")}


def picture(path):
    pixels = lay.PixelBuffer.read_png(str(path))
    return pixels.width(), pixels.height()


def colours(path):
    pixels = lay.PixelBuffer.read_png(str(path))
    return {pixels.pixel(x, y) & 0xFFFFFF for x in range(pixels.width()) for y in range(pixels.height())}


# KLAYOUT RUNS

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    gds = make_gds(folder / "tiny.gds")
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"

    # both runs at once to keep the test short
    cases = {
        "missing": ["-rd", f"gds={folder / 'absent.gds'}", "-rd", f"out={folder / 'missing.png'}"],
        "good": ["-rd", f"gds={gds}", "-rd", f"out={folder / 'good.png'}"],
    }
    started = {
        name: subprocess.Popen(
            [klayout, "-zz", "-r", str(SCRIPT), "-rd", "cell=tiny", "-rd", "width=320", *arguments],
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        for name, arguments in cases.items()
    }
    results = {}
    for name, process in started.items():
        out, error = process.communicate(timeout=60)
        results[name] = (process.returncode, out + error)
    return folder, results


def test_klayout_refuses_missing_gds(runs):
    folder, results = runs
    code, text = results["missing"]
    assert code != 0
    assert text.strip().splitlines() == [f"draw.py: {folder / 'absent.gds'}: GDS file not found"]
    assert not (folder / "missing.png").exists()


def test_klayout_draws_picture(runs):
    folder, results = runs
    code, text = results["good"]
    assert code == 0, text
    assert picture(folder / "good.png") == (320, 427)
    assert {0x000000, METAL1, 0xFFFFFF} <= colours(folder / "good.png")


# INPUTS

def test_missing_cell_refused(tmp_path):
    gds = make_gds(tmp_path / "tiny.gds")
    reason = draw.main(values(tmp_path, gds, cell="other"), KIT)
    assert reason == f"draw.py: {gds}: no cell other"
    assert not (tmp_path / "tiny.png").exists()


def test_garbled_gds_refused_with_position(tmp_path):
    whole = make_gds(tmp_path / "whole.gds").read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:100])
    reason = draw.main(values(tmp_path, cut), KIT)
    assert reason.startswith(f"draw.py: {cut}: Unexpected end-of-file (position=")
    assert "\n" not in reason
    assert not (tmp_path / "tiny.png").exists()


def test_missing_options_refused(tmp_path):
    reason = draw.main({"width": "300"}, KIT)
    assert reason == "draw.py: missing -rd gds, -rd cell, -rd out"


def test_absent_width_takes_default(tmp_path):
    gds = make_gds(tmp_path / "tiny.gds")
    assert draw.main(values(tmp_path, gds, width=None), KIT) is None
    assert picture(tmp_path / "tiny.png")[0] == draw.DEFAULT_WIDTH


@pytest.mark.parametrize("width", ["", "wide", "3.5"])
def test_garbled_width_refused(tmp_path, width):
    gds = make_gds(tmp_path / "tiny.gds")
    reason = draw.main(values(tmp_path, gds, width=width), KIT)
    assert reason == f"draw.py: width {width!r} is not a whole number of pixels"


@pytest.mark.parametrize("width", ["99", "2001"])
def test_width_past_limits_refused(tmp_path, width):
    gds = make_gds(tmp_path / "tiny.gds")
    reason = draw.main(values(tmp_path, gds, width=width), KIT)
    assert reason == f"draw.py: width {width} is outside 100 to 2000 pixels"


@pytest.mark.parametrize("width", [100, 2000])
def test_width_at_limits_drawn(tmp_path, width):
    gds = make_gds(tmp_path / "tiny.gds", width=6300)
    assert draw.main(values(tmp_path, gds, width=str(width)), KIT) is None
    assert picture(tmp_path / "tiny.png")[0] == width


def test_missing_output_folder_refused(tmp_path):
    gds = make_gds(tmp_path / "tiny.gds")
    out = tmp_path / "absent" / "tiny.png"
    reason = draw.main(values(tmp_path, gds, out=str(out)), KIT)
    assert reason == f"draw.py: {out.parent}: folder not found"


# LAYER FILE

def test_unset_kit_refused(tmp_path):
    gds = make_gds(tmp_path / "tiny.gds")
    reason = draw.main(values(tmp_path, gds), {})
    assert reason == "draw.py: PDK_ROOT is not set, so the kit's layer file cannot be found"


def test_missing_layer_file_refused(tmp_path):
    gds = make_gds(tmp_path / "tiny.gds")
    reason = draw.main(values(tmp_path, gds), {"PDK_ROOT": str(tmp_path)})
    assert reason == f"draw.py: {tmp_path / draw.LAYER_FILE}: layer file not found"
    assert not (tmp_path / "tiny.png").exists()


def test_garbled_layer_file_refused_with_line(tmp_path):
    gds = make_gds(tmp_path / "tiny.gds")
    environment = kit_copy(tmp_path, lambda text: text[: text.index("<name>Via1.drawing</name>")])
    reason = draw.main(values(tmp_path, gds), environment)
    layers = Path(environment["PDK_ROOT"]) / draw.LAYER_FILE
    assert reason.startswith(f"draw.py: {layers}: XML parser error")
    assert " in line " in reason
    assert not (tmp_path / "tiny.png").exists()


def test_layer_file_without_entry_refused(tmp_path):
    gds = make_gds(tmp_path / "tiny.gds")
    renamed = "<name>Via1.drawing</name>", "<name>Via1.other</name>"
    environment = kit_copy(tmp_path, lambda text: text.replace(*renamed))
    reason = draw.main(values(tmp_path, gds), environment)
    layers = Path(environment["PDK_ROOT"]) / draw.LAYER_FILE
    assert reason == f"draw.py: {layers}: no entry for Via1.drawing"


# CELL CONTENTS

def test_cell_without_boundary_refused(tmp_path):
    gds = make_gds(tmp_path / "tiny.gds", boundary=False)
    reason = draw.main(values(tmp_path, gds), KIT)
    assert reason == f"draw.py: {gds}: cell tiny has no prBoundary.drawing shape"


def test_degenerate_boundary_refused(tmp_path):
    gds = make_gds(tmp_path / "tiny.gds", width=0)
    reason = draw.main(values(tmp_path, gds), KIT)
    assert reason == f"draw.py: {gds}: cell tiny has an empty prBoundary.drawing"


@pytest.mark.parametrize("metal", [None, (8, 2), (40, 0)])
def test_cell_without_shown_shapes_refused(tmp_path, metal):
    gds = make_gds(tmp_path / "tiny.gds", metal=metal, text=False)
    reason = draw.main(values(tmp_path, gds), KIT)
    assert reason == f"draw.py: {gds}: cell tiny has no shapes of the shown layers inside the picture"
    assert not (tmp_path / "tiny.png").exists()


# the frame reaches 6 % of 6300 nm, 378 nm, past the boundary
@pytest.mark.parametrize("metal_at, drawn", [(-597, True), (-599, False), (6897, True), (6899, False)])
def test_shapes_past_frame_ignored(tmp_path, metal_at, drawn):
    gds = make_gds(tmp_path / "tiny.gds", metal_at=metal_at, text=False)
    reason = draw.main(values(tmp_path, gds), KIT)
    assert (reason is None) == drawn, reason


def test_label_alone_is_drawn(tmp_path):
    gds = make_gds(tmp_path / "tiny.gds", metal=False)
    assert draw.main(values(tmp_path, gds), KIT) is None


# PICTURE SIZE

@pytest.mark.parametrize(
    "width, height, expected",
    [
        (400, 100, (300, 75)),  # wide, follows the cell
        (100, 400, (300, 400)),  # tall, capped
        (300, 399, (300, 399)),  # just inside the cap
        (300, 400, (300, 400)),
        (300, 401, (300, 400)),  # just past the cap
    ],
)
def test_picture_follows_cell_up_to_cap(width, height, expected):
    assert draw.picture_size(db.Box(0, 0, width, height), 300) == expected
