#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path
from typing import NamedTuple

try:
    import klayout.db as db
except ImportError:
    db = None

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kitlvs  # noqa: E402
from kitlvs import RUNNER, CheckError, netlists_match, read_circuit  # noqa: E402,F401

MODELS = ("ntap1", "ptap1")

# A 5 nm step of a tie's l or w moves A by at least 7.5e-4 um2 (w = 0.15 um) and P by 0.01 um,
# so both are compared far below that and only float noise is forgiven.
TOLERANCE = 1e-6  # um2 for A, um for P


class Tie(NamedTuple):
    model: str
    tie: str  # net of the tie's diffusion
    well: str  # net of the well or substrate behind it
    area: float  # um2
    perimeter: float  # um


class Group(NamedTuple):
    area: float  # um2
    perimeter: float  # um
    count: int


# TIES

def ties(text, cell, tie_area):
    """The ties of circuit cell in text, with A and P in um2 and um given by tie_area."""
    circuit = read_circuit(text, cell)
    if circuit is None:
        raise CheckError(f"no circuit {cell}")
    found = []
    for number, (name, nets, model, params) in circuit.elements:
        if name[0] in "Xx":
            # ties inside a subcircuit would go uncounted
            raise CheckError(f"line {number}: circuit {cell} instantiates {model}, only flat circuits are read")
        if name[0] not in "Rr" or model.lower() not in MODELS:
            continue
        if len(nets) != 2:
            raise CheckError(f"line {number}: tie {name} has {len(nets)} nets, need 2")
        area, perimeter = tie_area(number, name, params)
        found.append(Tie(model.lower(), nets[0].upper(), nets[1].upper(), area, perimeter))
    return found


def cdl_area(number, name, params):
    """A and P of a CDL tie as the kit's reader maps them (A = w l, P = 2 (w + l) unless given)."""
    unread = sorted(set(params) - {"w", "l", "a", "p", "perim"})
    if unread:
        raise CheckError(f"line {number}: tie {name} has parameter {', '.join(unread)}, "
                         "which the kit's reader drops")
    sides = "w" in params and "l" in params
    if "a" in params:
        area = params["a"] * 1e12
    elif sides:
        area = params["w"] * params["l"] * 1e12
    else:
        raise CheckError(f"line {number}: tie {name} has neither A nor w and l")
    if "p" in params or "perim" in params:
        perimeter = params.get("p", params.get("perim")) * 1e6
    elif sides:
        perimeter = 2 * (params["w"] + params["l"]) * 1e6
    else:
        raise CheckError(f"line {number}: tie {name} has neither P nor w and l")
    return area, perimeter


def extracted_area(number, name, params):
    if set(params) != {"a", "p"}:
        raise CheckError(f"line {number}: extracted tie {name} has parameters {', '.join(sorted(params))}, "
                         "need A and P")
    return params["a"] * 1e12, params["p"] * 1e6


def combine(found):
    """Ties on the same model, TIE net and WELL net as one group, A and P added, as the kit's combiner does."""
    groups = {}
    for tie in found:
        key = (tie.model, tie.tie, tie.well)
        area, perimeter, count = groups.get(key, Group(0.0, 0.0, 0))
        groups[key] = Group(area + tie.area, perimeter + tie.perimeter, count + 1)
    return groups


# CROSS-REFERENCE

def schematic_names(path, cell):
    """Map each layout net name of cell to its schematic net name, upper case.
    A net without a schematic partner keeps its layout name, marked as such."""
    _, xref, circuit = kitlvs.open_cross_reference(path, cell)
    names = {}
    for net in circuit.each_net():
        other = xref.other_net_for(net)
        names[net.expanded_name().upper()] = (other.expanded_name().upper() if other is not None
                                              else f"{net.expanded_name()}(layout)")
    return names


def rename(found, names, path):
    renamed = []
    for tie in found:
        for net in (tie.tie, tie.well):
            if net not in names:
                raise CheckError(f"net {net} of the extracted netlist is not in {path}")
        renamed.append(tie._replace(tie=names[tie.tie], well=names[tie.well]))
    return renamed


# COMPARISON

def close(first, second):
    return abs(first - second) <= TOLERANCE


def describe(group):
    if group is None:
        return "none"
    return f"A={group.area:.6f} P={group.perimeter:.6f} ({group.count} tie{'' if group.count == 1 else 's'})"


def compare(schematic, layout):
    """One line per tie group, CDL groups first, and the failure reasons."""
    lines, reasons = [], []
    for key in sorted(schematic) + sorted(set(layout) - set(schematic)):
        model, tie, well = key
        wanted, found = schematic.get(key), layout.get(key)
        cdl, extracted = describe(wanted), describe(found)
        good = (wanted is not None and found is not None
                and close(wanted.area, found.area) and close(wanted.perimeter, found.perimeter))
        lines.append(f"{model} {tie} {well}: CDL {cdl}, extracted {extracted}, {'ok' if good else 'FAIL'}")
        if good:
            continue
        if found is None:
            reasons.append(f"{model} {tie} {well} not extracted")
        elif wanted is None:
            reasons.append(f"{model} {tie} {well} extracted but not in the CDL")
        else:
            reasons.append(f"{model} {tie} {well} differs in A or P")
    if not schematic:
        reasons.append("the CDL holds no ntap1 or ptap1")
    return lines, reasons


# MAIN

def read_text(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}")


def check(gds, cdl, cell, work):
    """Print the comparison and one line per tie group, and return the failure reasons."""
    if db is None:
        raise CheckError("the klayout module is missing, run with $PYTHON_EXE")
    for path, what in ((gds, "GDS"), (cdl, "CDL")):
        if not path.is_file():
            raise CheckError(f"{what} {path} not found")
    try:
        wanted = combine(ties(read_text(cdl), cell, cdl_area))
    except CheckError as error:
        raise CheckError(f"{cdl}: {error}")

    # flat, so that ties drawn in subcells come out in the cell's own circuit
    outputs = kitlvs.run(gds, cdl, cell, work, "flat", ("netlist", "log", "cross-reference"))
    reasons = []
    try:
        match = netlists_match(read_text(outputs["log"]))
        state = "netlists match" if match else "netlists do not match"
    except CheckError as error:
        match, state = False, str(error)
    print(f"comparison: {state}")
    if not match:
        reasons.append(state)

    try:
        extracted = ties(read_text(outputs["netlist"]), cell, extracted_area)
    except CheckError as error:
        raise CheckError(f"{outputs['netlist']}: {error}")
    names = schematic_names(outputs["cross-reference"], cell)
    found = combine(rename(extracted, names, outputs["cross-reference"]))
    lines, tie_reasons = compare(wanted, found)
    for line in lines:
        print(line)
    return reasons + tie_reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the ties the kit's LVS extracts against the cell's CDL.")
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--cdl", required=True, type=Path)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--work", required=True, type=Path)
    args = parser.parse_args(argv)

    try:
        reasons = check(args.gds.resolve(), args.cdl.resolve(), args.cell, args.work.resolve())
    except CheckError as error:
        reasons = [str(error)]
    if reasons:
        print(f"tapcheck {args.cell} FAIL: " + ", ".join(reasons))
        return 1
    print(f"tapcheck {args.cell} PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
