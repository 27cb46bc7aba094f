#!/usr/bin/env python3
import argparse
import math
import re
import sys
from decimal import Decimal
from fractions import Fraction
from pathlib import Path
from typing import NamedTuple

try:
    import klayout.db as db
except ImportError:
    db = None

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kitlvs  # noqa: E402
from kitlvs import RUNNER, CheckError, netlists_match  # noqa: E402,F401

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)")
HEADER = ("net a", "net b", "bound (um)", "measured (um)", "result")


class Pair(NamedTuple):
    line: int
    first: str
    second: str
    bound: Fraction  # um
    text: str  # the bound as written


class Row(NamedTuple):
    pair: Pair
    distance: float  # um
    shown: str  # the distance rounded down to the grid
    short: bool


# PAIRS FILE

def read_pairs(path, nets):
    """The pairs of path, each net one of nets (upper case); every bad line is a reason to fail."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")

    pairs, seen, errors = [], {}, []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        where = f"{path}:{number}"
        fields = line.split()
        if len(fields) != 3:
            errors.append(f"{where}: expected NET_A NET_B MIN_UM, found {line!r}")
            continue
        first, second, bound = fields

        unknown = [name for name in (first, second) if name.upper() not in nets]
        if unknown:
            errors.append(f"{where}: unknown net {', '.join(unknown)}")
            continue
        if first.upper() == second.upper():
            errors.append(f"{where}: net {first} is paired with itself")
            continue
        if not NUMBER.fullmatch(bound):
            errors.append(f"{where}: separation {bound!r} is not a number")
            continue
        if Fraction(bound) <= 0:
            errors.append(f"{where}: separation {bound} is not positive")
            continue

        key = frozenset((first.upper(), second.upper()))
        if key in seen:
            errors.append(f"{where}: pair {first} {second} repeats line {seen[key]}")
            continue
        seen[key] = number
        pairs.append(Pair(number, first, second, Fraction(bound), bound))

    if errors:
        raise CheckError("; ".join(errors))
    if not pairs:
        raise CheckError(f"{path} holds no pair")
    return pairs


# CELL NETLIST

def cell_nets(cdl, cell):
    """The set of all net names of cell in the CDL, upper case."""
    try:
        circuit = kitlvs.read_circuit(cdl.read_text(), cell)
    except (OSError, UnicodeDecodeError, CheckError) as error:
        raise CheckError(f"cannot read {cdl}: {error}")
    if circuit is None:
        raise CheckError(f"{cdl} holds no subcircuit {cell}")
    nets = set(circuit.ports)
    for _, element in circuit.elements:
        nets.update(element.nets)
    return {net.upper() for net in nets}


# LAYOUT

def require_cell(gds, cell):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds}: {error}")
    if layout.cell(cell) is None:
        raise CheckError(f"{gds} holds no cell {cell}")


# KIT RUN

def run_kit_lvs(gds, cdl, top, work):
    """Run the kit's LVS deck flat and return the paths of its log and cross-reference."""
    # flat, so that every net of the cell is a net of its own circuit in the cross-reference
    return kitlvs.run(gds, cdl, top, work, "flat", ("log", "cross-reference"))


# CROSS-REFERENCE

def read_cross_reference(path, cell):
    """The cross-reference of path, the cell's layout circuit and its net pairs by schematic name."""
    lvs, xref, circuit = kitlvs.open_cross_reference(path, cell)

    # the pair objects live only as long as the iteration, so the net pairs are copied out in it
    matched = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    nets = None
    for pair in xref.each_circuit_pair():
        layout, schematic = pair.first(), pair.second()
        name = (layout or schematic).name
        if pair.status() not in matched:
            raise CheckError(f"{path}: circuit {name} does not match its schematic")
        if layout is not None and layout.name == cell:
            nets = {}
            for net_pair in xref.each_net_pair(pair):
                if net_pair.second() is not None:
                    nets[net_pair.second().name.upper()] = (net_pair.first(), net_pair.status())
    if nets is None:
        raise CheckError(f"{path} holds no circuit pair for {cell}")
    return lvs, circuit, nets


def layout_nets(net_pairs, names, path):
    """The layout net of each schematic net of the cell in names, each matched without ambiguity."""
    nets = {}
    for name in names:
        if name.upper() not in net_pairs:
            raise CheckError(f"{path}: net {name} of the cell is absent from the cross-reference")
        layout, verdict = net_pairs[name.upper()]
        if layout is None:
            raise CheckError(f"{path}: net {name} of the cell has no layout net")
        if verdict != db.NetlistCrossReference.Match:
            raise CheckError(f"{path}: net {name} of the cell is not matched without ambiguity")
        nets[name] = layout
    return nets


def diffusion_layers(lvs, circuit):
    """The layers that carry the source and drain terminals of the transistors in circuit."""
    layers = set()
    for net in circuit.each_net():
        for terminal in net.each_terminal():
            names = {definition.name for definition in terminal.device_class().terminal_definitions()}
            if {"S", "G", "D"} <= names and terminal.terminal_def().name in ("S", "D"):
                layers.update(lvs.shapes_of_terminal(terminal).keys())
    if not layers:
        raise CheckError(f"circuit {circuit.name} has no transistor source or drain")
    return sorted(layers)


def diffusion(lvs, net, layers):
    region = db.Region()
    for layer in layers:
        region += lvs.shapes_of_net(net, lvs.layer_by_index(layer), True)
    return region.merged()


# DISTANCE

def point_distance(point, edge):
    """Squared distance from a point to a segment, in database units squared."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    px, py = point.x - edge.p1.x, point.y - edge.p1.y
    length = dx * dx + dy * dy
    along = px * dx + py * dy
    if length == 0 or along <= 0:
        return Fraction(px * px + py * py)
    if along >= length:
        qx, qy = point.x - edge.p2.x, point.y - edge.p2.y
        return Fraction(qx * qx + qy * qy)
    across = px * dy - py * dx
    return Fraction(across * across, length)


def segment_distance(first, second):
    """Squared distance between two segments, in database units squared."""
    if first.intersects(second):
        return Fraction(0)
    return min(point_distance(first.p1, second), point_distance(first.p2, second),
               point_distance(second.p1, first), point_distance(second.p2, first))


def squared_distance(first, second):
    """Least squared edge-to-edge distance between two regions, zero where they touch or overlap."""
    if first.is_empty() or second.is_empty():
        raise CheckError("distance to an empty region")
    if not (first & second).is_empty():
        return Fraction(0)
    first_edges = list(first.merged().edges().each())
    second_edges = list(second.merged().edges().each())
    return min(segment_distance(a, b) for a in first_edges for b in second_edges)


def judge(pair, squared, dbu):
    """The row of a pair measured at squared database units squared."""
    grid = Fraction(repr(dbu))
    short = squared * grid * grid < pair.bound * pair.bound
    floor = math.isqrt(squared.numerator // squared.denominator)
    shown = f"{Decimal(floor) * Decimal(repr(dbu)):.3f}"
    return Row(pair, math.sqrt(squared) * dbu, shown, short)


def measure(lvs, circuit, net_pairs, pairs, path):
    """One row per pair, in the order of the pairs file."""
    names = sorted({name.upper() for pair in pairs for name in (pair.first, pair.second)})
    nets = layout_nets(net_pairs, names, path)
    layers = diffusion_layers(lvs, circuit)
    shapes = {}
    for name, net in nets.items():
        shapes[name] = diffusion(lvs, net, layers)
        if shapes[name].is_empty():
            raise CheckError(f"{path}: net {name} of the cell has no drawn diffusion")
    dbu = lvs.internal_layout().dbu
    return [judge(pair, squared_distance(shapes[pair.first.upper()], shapes[pair.second.upper()]), dbu)
            for pair in pairs]


# REPORT

def table(rows):
    lines = ["| " + " | ".join(HEADER) + " |", "| " + " | ".join("---" for _ in HEADER) + " |"]
    for row in rows:
        result = "short" if row.short else "ok"
        lines.append(f"| {row.pair.first} | {row.pair.second} | {row.pair.text} | {row.shown} | {result} |")
    return "\n".join(lines) + "\n"


# MAIN

def check(gds, cdl, cell, pairs_path, work):
    """Print the comparison and the table, and return the measured rows."""
    if db is None:
        raise CheckError("the klayout module is missing, run with $PYTHON_EXE")
    for path, what in ((gds, "GDS"), (cdl, "CDL"), (pairs_path, "pairs file")):
        if not path.is_file():
            raise CheckError(f"{what} {path} not found")
    pairs = read_pairs(pairs_path, cell_nets(cdl, cell))
    require_cell(gds, cell)

    work.mkdir(parents=True, exist_ok=True)
    outputs = run_kit_lvs(gds, cdl, cell, work)
    if not netlists_match(outputs["log"].read_text(errors="replace")):
        raise CheckError(f"netlists do not match, see {outputs['log']}")
    print("comparison: netlists match")

    lvs, circuit, net_pairs = read_cross_reference(outputs["cross-reference"], cell)
    rows = measure(lvs, circuit, net_pairs, pairs, outputs["cross-reference"])
    print(table(rows), end="")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that critical net pairs have their diffusion apart.")
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--cdl", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pairs", required=True, type=Path)
    parser.add_argument("--work", required=True, type=Path)
    parser.add_argument("--report", type=Path, help="markdown file for the table")
    args = parser.parse_args(argv)

    # a report from an earlier run never outlives a failed one
    if args.report is not None and args.report.exists():
        args.report.unlink()

    try:
        rows = check(args.gds.resolve(), args.cdl.resolve(), args.cell, args.pairs.resolve(), args.work.resolve())
    except CheckError as error:
        print(f"separation FAIL: {error}")
        return 1

    if args.report is not None:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(table(rows))
    short = [row for row in rows if row.short]
    if short:
        print(f"separation FAIL: {len(short)} of {len(rows)} pairs short")
        return 1
    print(f"separation PASS: {len(rows)} pairs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
