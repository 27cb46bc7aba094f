#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import liberty  # noqa: E402
from logic import CharError, interpolate  # noqa: E402

PAIRS = [("hvinv_1", "sg13g2_inv_1"), ("hvxor2", "sg13g2_xor2_1")]
BOUND_CELLS = ["hvinv_1", "hvxor2", "hvstahl"]
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SLEW_NS = 0.1
LOAD_PF = 0.02
SEPARATION_HEADER = "| net a | net b | bound (um) | measured (um) | result |"


# LIBERTY FIGURES

def units(library):
    time = library.value("time_unit", "").strip('"')
    load = library.attribute("capacitive_load_unit")
    if time != "1ns" or load is None or [word.strip().lower() for word in load.value] != ["1", "pf"]:
        raise CharError(f"{library.where()}: the units must be 1ns and 1 pf")
    volts = library.group("operating_conditions")
    if volts is None or volts.value("voltage") is None:
        raise CharError(f"{library.where()}: no operating_conditions with a voltage")
    return float(volts.value("voltage"))


def at(library, group, kind):
    table = liberty.table_of(library, group, kind)
    if table is None:
        raise CharError(f"{group.where()}: no {kind}")
    if len(table.variables) != 2:
        raise CharError(f"{table.path}:{table.line}: the {kind} has {len(table.variables)} variables, and a figure"
                        " is interpolated in two")
    values = [[number.value for number in row] for row in table.values]
    return interpolate([n.value for n in table.index_1], [n.value for n in table.index_2], values, SLEW_NS, LOAD_PF)


def figures(library, name):
    """Area, delay and energy per output transition of a cell's arc from its first input, at the stated point."""
    vdd = units(library)
    cell = liberty.cell(library, name)
    pins = dict(liberty.pins(cell))
    first = next(pin for pin, group in pins.items() if group.value("direction", "").strip('"') == "input")
    output = next(group for pin, group in pins.items() if group.value("direction", "").strip('"') == "output")
    arcs = [group for group in liberty.timings(output) if group.value("related_pin", "").strip('"') == first]
    default = [group for group in arcs if group.value("when") is None]
    if len(default) != 1:
        raise CharError(f"{output.where()}: {name} needs one arc from {first} with no when, not {len(default)}")
    delay = (at(library, default[0], "cell_rise") + at(library, default[0], "cell_fall")) / 2
    powers = [group for group in output.all("internal_power") if group.value("related_pin", "").strip('"') == first]
    if not powers:
        raise CharError(f"{output.where()}: {name} has no internal_power from {first}")
    internal = sum(at(library, group, "rise_power") + at(library, group, "fall_power") for group in powers) / len(powers) / 2
    load = LOAD_PF * vdd ** 2 / 2
    return {"area": float(cell.value("area")), "delay": delay, "internal": internal, "energy": internal + load, "vdd": vdd}


# AREA BOUND

def rule(values, name):
    match = re.search(rf"^{re.escape(name)}\s+([\d.]+) um", values, re.M)
    if not match:
        raise CharError(f"onrow rules printed no {name}")
    return float(match[1])


def gate_columns(netlist, template):
    """The least count of gate columns: n or p fingers, whichever are more, after folding to the strips."""
    strips = {kind: template[f"{kind}_strip"]["active"][1] - template[f"{kind}_strip"]["active"][0] for kind in "np"}
    fingers = {"n": 0, "p": 0}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "MmXx" or len(words) < 6 or not words[5].startswith("sg13_hv_"):
            continue
        size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        kind = "n" if words[5] == "sg13_hv_nmos" else "p"
        width = float(size["w"].rstrip("u"))
        fingers[kind] += max(int(size.get("ng", 1)), math.ceil(width / strips[kind] - 1e-9)) * int(size.get("m", 1))
    return max(fingers.values())


# DOCUMENT

def separation_table(path):
    """The lines of the separation check's table, refused unless every row is a pair with its figures."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != SEPARATION_HEADER or not re.fullmatch(r"(\| --- )+\|", lines[1]):
        raise CharError(f"{path}: not a table of the separation check")
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 5 or not all(re.fullmatch(r"\d+(\.\d+)?", cell) for cell in cells[2:4]) \
                or cells[4] not in ("ok", "short"):
            raise CharError(f"{path}:{number}: not a row of the separation check: {line}")
    return lines


def table_row(cells):
    return "| " + " | ".join(cells) + " |"


def document(ours, kit, bounds, pitch, height, source, kit_path, separation, separation_source):
    lines = [
        "# Results",
        "",
        f"Generated by char/results.py (`make results`) from {source} and the kit's {Path(kit_path).name}. Do not edit.",
        "",
        "## Beside the kit's cells",
        "",
        f"Each cell is compared with the kit's cell of the same function at the kit's own typical corner (1.2 V, 25 C), "
        f"while ours are at 3.3 V and 25 C. Delay is the mean of cell_rise and cell_fall of the arc from the first input "
        f"with no when (for an XOR the slowest side state), at an input slew of {SLEW_NS:g} ns and a load of {LOAD_PF:g} pF, "
        "interpolated in each file's own tables. Energy per output transition is the mean of rise_power and fall_power "
        "over the internal_power groups of that input, plus the load's share (C VDD^2 / 2).",
        "",
        table_row(["cell", "kit cell", "area (um2)", "kit area", "area ratio", "delay (ns)", "kit delay", "delay ratio",
                   "energy (fJ)", "kit energy", "energy ratio"]),
        table_row(["---"] * 11),
    ]
    for (name, kit_name), mine, theirs in zip(PAIRS, ours, kit):
        lines.append(table_row([
            name, kit_name, f"{mine['area']:.3f}", f"{theirs['area']:.3f}", f"{mine['area'] / theirs['area']:.2f}",
            f"{mine['delay']:.4f}", f"{theirs['delay']:.4f}", f"{mine['delay'] / theirs['delay']:.2f}",
            f"{mine['energy'] * 1e3:.1f}", f"{theirs['energy'] * 1e3:.1f}", f"{mine['energy'] / theirs['energy']:.2f}"]))
    squared = (ours[0]["vdd"] / kit[0]["vdd"]) ** 2
    lines += [
        "",
        f"The supply voltages alone give an energy ratio of ({ours[0]['vdd']:g} / {kit[0]['vdd']:g})^2 = {squared:.2f} "
        "at equal capacitance.",
        "",
        "The internal energy alone (without the load's share) is:",
        "",
        table_row(["cell", "internal (fJ)", "kit internal (fJ)", "ratio"]),
        table_row(["---"] * 4),
    ]
    for (name, _), mine, theirs in zip(PAIRS, ours, kit):
        lines.append(table_row([name, f"{mine['internal'] * 1e3:.1f}", f"{theirs['internal'] * 1e3:.1f}",
                                f"{mine['internal'] / theirs['internal']:.2f}"]))
    lines += [
        "",
        "## Area against its lower bound",
        "",
        f"The lower bound is the contacted gate pitch ({pitch:.2f} um: the nMOS's least length Gat.a3, one contact Cnt.a "
        f"and Cnt.f to the gate on each side) times the least count of gate columns (the n or p fingers, whichever are "
        f"more) times the template height ({height:.2f} um).",
        "",
        table_row(["cell", "gate columns", "lower bound (um2)", "area (um2)", "ratio"]),
        table_row(["---"] * 5),
    ]
    for name, columns, area in bounds:
        bound = pitch * columns * height
        lines.append(table_row([name, str(columns), f"{bound:.3f}", f"{area:.3f}", f"{area / bound:.2f}"]))
    lines += [
        "",
        "## Critical pairs of hvstahl",
        "",
        f"Each pair of cells/hvstahl.pairs with its bound and the least edge-to-edge distance of its drawn diffusion, "
        f"measured by check/separation.py (`make separation`) on {separation_source}, through the kit's LVS of the "
        "cell with its own rail ties (doc/stahl.md).",
        "",
    ] + separation
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="our cells beside the kit's, and against their area bound")
    parser.add_argument("--lib", type=Path, default=Path("lib/onrow_hv_tt_3p3V_25C.lib"))
    parser.add_argument("--kit", type=Path, required=True, help="the kit's typical Liberty file")
    parser.add_argument("--onrow", type=Path, default=Path("target/release/onrow"))
    parser.add_argument("--template", type=Path, default=Path("templates/hv33.toml"))
    parser.add_argument("--source", default=None, help="the words naming our Liberty's run")
    parser.add_argument("--out", type=Path, default=Path("doc/results.md"))
    parser.add_argument("--separation", type=Path, default=Path("build/separation/hvstahl.md"))
    parser.add_argument("--separation-source", default=None, help="the words naming the separation check's run")
    args = parser.parse_args(argv)
    try:
        ours_library, kit_library = liberty.read(args.lib), liberty.read(args.kit)
        ours = [figures(ours_library, name) for name, _ in PAIRS]
        kit = [figures(kit_library, name) for _, name in PAIRS]
        done = subprocess.run([str(args.onrow), "rules"], capture_output=True, text=True)
        if done.returncode != 0:
            raise CharError(f"onrow rules failed: {done.stderr.strip()[:200]}")
        pitch = rule(done.stdout, "Gat.a3") + rule(done.stdout, "Cnt.a") + 2 * rule(done.stdout, "Cnt.f")
        template = tomllib.loads(args.template.read_text())
        height = template["site"]["track"] * template["site"]["height_tracks"]
        bounds = [(name, gate_columns(Path("cells") / f"{name}.sp", template),
                   float(liberty.cell(ours_library, name).value("area"))) for name in BOUND_CELLS]
        separation = separation_table(args.separation)
        args.out.write_text(document(ours, kit, bounds, pitch, height, args.source or str(args.lib), args.kit,
                                     separation, args.separation_source or str(args.separation)))
    except (CharError, liberty.LibertyError, OSError, KeyError, ValueError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(f"results: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
