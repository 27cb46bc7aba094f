#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import sys
from fractions import Fraction
from pathlib import Path
from typing import NamedTuple

try:
    import klayout.db as db
    import klayout.rdb as rdb
except ImportError:
    db = rdb = None

sys.path.insert(0, str(Path(__file__).resolve().parent))

from kitlvs import CheckError, run_guarded  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("hvinv_1", "hvxor2", "hvstahl", "hvtap", "hvfill_1")
TAP = "hvtap"
TOP = "rowarray"
ROWS = 3

DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc")
RUNNER = DRC / "run_drc.py"
LAYERS = DRC / "rule_decks/layers_def.drc"
RULES = DRC / "rule_decks/sg13g2_tech_default.json"
DECKS = ("main", "sg13g2_maximal")  # the runner's names of the main deck and the extra deck
DECK_DONE = "completed in"
DRC_TIMEOUT = 3600  # seconds, only a guard against a hung run

# a placer's orientation names and KLayout's
ORIENTATIONS = {
    "R0": "R0",
    "MY": "M90",
    "MX": "M0",
    "MXY": "R180",
}
MIRRORED = {"R0": "MY", "MX": "MXY"}  # each row orientation and the same mirrored in x


class Placement(NamedTuple):
    row: int
    cell: str
    orientation: str
    box: object  # the placed PR boundary, DBox in um


class Marker(NamedTuple):
    rule: str
    cell: str
    box: object  # DBox in um, None for a marker without geometry


class Shortfall(NamedTuple):
    rule: str
    what: str
    distance: object  # um, None for a shape that crosses the edge
    box: object  # DBox in um


# KIT FILES

def kit_root():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise CheckError("PDK_ROOT is not set")
    return Path(root)


def kit_layers(names):
    """Layer and datatype of each named layer of the kit's DRC deck (activ_drw)."""
    path = kit_root() / LAYERS
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read $PDK_ROOT/{LAYERS}: {error}")
    layers = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(?:labels|get_polygons)\((\d+),\s*(\d+)\)", text, re.M)
        if not match:
            raise CheckError(f"$PDK_ROOT/{LAYERS} defines no layer {name}")
        layers[name] = (int(match[1]), int(match[2]))
    return layers


def kit_rules(names):
    """The named values of the kit's default rule file in um, as fractions."""
    path = kit_root() / RULES
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"cannot read the rules of $PDK_ROOT/{RULES}: {error!r}")
    values = {}
    for name in names:
        value = rules.get(name) if isinstance(rules, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise CheckError(f"$PDK_ROOT/{RULES} holds no positive value {name}")
        values[name] = Fraction(repr(value))
    return values


# ARRAY

def load_cell(path, name, boundary_layer):
    """The layout of path, its cell name and that cell's PR boundary in um."""
    if not path.is_file():
        raise CheckError(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path} holds no cell {name}")
    index = layout.find_layer(*boundary_layer)
    box = cell.dbbox_per_layer(index) if index is not None else db.DBox()
    if box.empty():
        raise CheckError(f"{path}: cell {name} has no PR boundary on {boundary_layer[0]}/{boundary_layer[1]}")
    return layout, cell, box


def row_sequence(cells, tap, flipped):
    """The cells of one row from left to right, each with its orientation."""
    own = "MX" if flipped else "R0"
    sequence = [(tap, own)]
    for name in cells:
        sequence += [(name, own), (tap, own), (name, MIRRORED[own]), (tap, own)]
    return sequence


def build_array(cells, gds_dir, tap=TAP, rows=ROWS):
    """A layout whose top cell holds the rows, and the placements row by row."""
    if db is None:
        raise CheckError("the klayout module is missing, run with $PYTHON_EXE")
    if not cells:
        raise CheckError("no cell to place")
    boundary_layer = kit_layers(["prboundary_drw"])["prboundary_drw"]

    layout = None
    masters, boxes = {}, {}
    for name in dict.fromkeys([*cells, tap]):
        source, cell, box = load_cell(gds_dir / f"{name}.gds", name, boundary_layer)
        if layout is None:
            layout = db.Layout()
            layout.dbu = source.dbu
            height = box.height()
        if source.dbu != layout.dbu:
            raise CheckError(f"{name}.gds has a database unit of {source.dbu} um, the others {layout.dbu} um")
        if abs(box.height() - height) > layout.dbu / 2:
            raise CheckError(f"{name} is {box.height():.3f} um high, the others {height:.3f} um")
        if layout.cell(TOP) is not None or name == TOP:
            raise CheckError(f"a cell is named {TOP}, the name of the array")
        master = layout.create_cell(name)
        master.copy_tree(cell)
        masters[name], boxes[name] = master, box

    top = layout.create_cell(TOP)
    placements = []
    for row in range(rows):
        x = 0.0
        bottom = row * height
        for name, orientation in row_sequence(cells, tap, row % 2 == 1):
            rotation = getattr(db.DTrans, ORIENTATIONS[orientation])
            turned = rotation * boxes[name]
            trans = db.DTrans(db.DVector(x - turned.left, bottom - turned.bottom)) * rotation
            top.insert(db.DCellInstArray(masters[name].cell_index(), trans))
            placements.append(Placement(row, name, orientation, trans * boxes[name]))
            x += boxes[name].width()
    return layout, top, placements


def locate(placements, point):
    """Row and cell under a point, the point pulled into the rows first."""
    top_row = max(placement.row for placement in placements)
    height = placements[0].box.height()
    row = min(max(math.floor(point.y / height), 0), top_row)
    in_row = [placement for placement in placements if placement.row == row]
    chosen = in_row[0]
    for placement in in_row:
        if placement.box.left <= point.x:
            chosen = placement
    return f"row {row} {chosen.cell} {chosen.orientation}"


def place(box, placements):
    if box is None:
        return "without a place"
    return (f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um, "
            f"{locate(placements, box.center())}")


# EDGE MEASURE

def merged(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_grid(value, dbu, name):
    steps = value / Fraction(repr(dbu))
    if steps.denominator != 1:
        raise CheckError(f"{name} = {float(value)} um is not a whole number of database units")
    return int(steps)


def enclosure(inner, outer, distance, rule, what, outside, dbu):
    """Shortfalls of inner inside outer by distance (database units)."""
    found = []
    for polygon in (inner - outer).each():
        found.append(Shortfall(rule, f"{what} outside {outside}", None, polygon.bbox().to_dtype(dbu)))
    for pair in inner.enclosed_check(outer, distance, False, db.Metrics.Euclidian).each():
        found.append(Shortfall(rule, f"{what} {pair.distance() * dbu:.3f} um inside {outside}",
                               pair.distance() * dbu, pair.bbox().to_dtype(dbu)))
    return found


def measure(layout, top, layers, rules):
    """Every shortfall of TGO.a and NW.e1 in the array."""
    dbu = layout.dbu
    activ = merged(layout, top, layers["activ_drw"])
    if activ.is_empty():
        raise CheckError("the array holds no Activ to measure")
    oxide = merged(layout, top, layers["thickgateox_drw"])
    nwell = merged(layout, top, layers["nwell_drw"])
    psd = merged(layout, top, layers["psd_drw"])

    # The ties are whole N+ shapes that overlap the NWell, so that a tie crossing its edge still counts.
    ties = (activ - psd).overlapping(nwell)
    if ties.is_empty():
        raise CheckError("the array holds no N+ tie Activ in NWell to measure")

    return (enclosure(activ, oxide, to_grid(rules["TGO_a"], dbu, "TGO_a"), "TGO.a",
                      "Activ", "ThickGateOx", dbu)
            + enclosure(ties, nwell, to_grid(rules["NW_e1"], dbu, "NW_e1"), "NW.e1",
                        "N+ tie Activ", "NWell", dbu))


# KIT DRC

def read_markers(path, top=TOP):
    """Every marker of a result database of the kit's DRC."""
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    if database.top_cell_name != top:
        raise CheckError(f"{path} reports on cell {database.top_cell_name!r}, not {top}")
    if not list(database.each_category()):
        raise CheckError(f"{path} holds no rule")

    markers = []
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        cell = database.cell_by_id(item.cell_id())
        box = db.DBox()
        for value in item.each_value():
            for kind in ("box", "polygon", "path", "edge", "edge_pair", "text"):
                if getattr(value, f"is_{kind}")():
                    box += getattr(value, kind)().bbox()
        rule = category.path().replace("'", "") if category is not None else "unknown rule"
        markers.append(Marker(rule, cell.qname() if cell is not None else "no cell",
                              None if box.empty() else box))
    return markers


def run_drc(gds, work, mode):
    """Run the kit's DRC with the main and the extra deck and no density, and return its markers."""
    runner = kit_root() / RUNNER
    if not runner.is_file():
        raise CheckError(f"no DRC runner at $PDK_ROOT/{RUNNER}")
    if shutil.which("klayout") is None:
        raise CheckError("klayout is not on PATH")
    python = os.environ.get("PYTHON_EXE") or sys.executable

    run = work / "drc"
    run.mkdir(parents=True, exist_ok=True)
    for pattern in ("*.lyrdb", "*.log"):
        for stale in run.glob(pattern):
            stale.unlink()

    # the runner names its outputs after the layout file and the top cell
    base = f"{gds.stem}_{TOP}"
    database = run / f"{base}_full.lyrdb"
    command = [
        python, str(runner), f"--path={gds}", f"--topcell={TOP}", f"--run_dir={run}",
        f"--run_mode={mode}", "--mp=1", "--density_thr=1", "--no_density",
    ]
    transcript = run / "run_drc.out"
    code = run_guarded(command, run, transcript, DRC_TIMEOUT, "run_drc.py")

    if not database.is_file():
        raise CheckError(f"run_drc.py exited with code {code} and wrote no {database.name}, see {transcript}")
    markers = read_markers(database)

    # the merged database does not tell which decks ran, their logs do
    for deck in DECKS:
        log = run / f"{base}_{deck}.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        if DECK_DONE not in text:
            raise CheckError(f"deck {deck} did not finish, see {log.name} and {transcript}")
    if code != 0 and not markers:
        raise CheckError(f"run_drc.py exited with code {code} without a marker, see {transcript}")
    return markers, database


# MAIN

def check(cells, gds_dir, tap, work, mode):
    """Print every marker and shortfall, and return the reasons to fail."""
    layers = kit_layers(["activ_drw", "thickgateox_drw", "nwell_drw", "psd_drw"])
    rules = kit_rules(["TGO_a", "NW_e1"])
    layout, top, placements = build_array(cells, gds_dir, tap)
    work.mkdir(parents=True, exist_ok=True)
    gds = work / f"{TOP}.gds"
    layout.write(str(gds))
    print(f"array: {ROWS} rows of {len(placements) // ROWS} cells, {top.dbbox().width():.3f} um wide, in {gds}")

    reasons = []
    try:
        shortfalls = measure(layout, top, layers, rules)
        for shortfall in shortfalls:
            print(f"{shortfall.rule} short: {shortfall.what} at {place(shortfall.box, placements)}")
        print(f"edges: {len(shortfalls)} shortfalls of TGO.a = {float(rules['TGO_a'])} um "
              f"and NW.e1 = {float(rules['NW_e1'])} um")
        if shortfalls:
            reasons.append(f"{len(shortfalls)} enclosure shortfalls")
    except CheckError as error:
        reasons.append(str(error))

    try:
        markers, database = run_drc(gds, work, mode)
        for marker in markers:
            if marker.cell == TOP or marker.box is None:
                where = place(marker.box, placements)
            else:
                where = f"{marker.box} um in its own cell"
            print(f"DRC {marker.rule}: cell {marker.cell} at {where}")
        print(f"DRC: {len(markers)} markers in {database}")
        if markers:
            reasons.append(f"{len(markers)} DRC markers")
    except CheckError as error:
        reasons.append(str(error))
    return reasons


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Place three rows of every cell beside hvtap and check them with the kit's DRC "
                    "and the TGO.a and NW.e1 enclosures.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells to place (default: %(default)s)")
    parser.add_argument("--gds-dir", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--tap", default=TAP, help="tap cell beside every cell and at both row ends")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "rowarray")
    parser.add_argument("--run-mode", choices=("deep", "flat"), default="flat",
                        help="the kit's run mode, flat so that every marker is placed in the array")
    args = parser.parse_args(argv)

    try:
        reasons = check(args.cells, args.gds_dir.resolve(), args.tap, args.work.resolve(), args.run_mode)
    except CheckError as error:
        reasons = [str(error)]
    if reasons:
        print("rowarray FAIL: " + ", ".join(reasons))
        return 1
    print(f"rowarray PASS: {ROWS} rows, no DRC marker, TGO.a and NW.e1 held")
    return 0


if __name__ == "__main__":
    sys.exit(main())
