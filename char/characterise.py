#!/usr/bin/env python3
import argparse
import concurrent.futures
import itertools
import json
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic import CharError, Function, arcs, at_level, condition, output_limit, slowest, states  # noqa: E402
import libwrite  # noqa: E402
import spice  # noqa: E402

SETTLED = 0.002  # share of the supply within which every output must sit at the end of every window
LEVEL = 0.10  # share of the supply within which a DC output must sit at its rail


# CELLS

def read(path):
    try:
        return path.read_text()
    except UnicodeDecodeError as error:
        line = path.read_bytes()[: error.start].count(b"\n") + 1
        raise CharError(f"{path}:{line}: not UTF-8 text") from None


def pininfo(path):
    """Ports and directions of a cell netlist's *.PININFO line."""
    for line in read(path).splitlines():
        if line.upper().startswith("*.PININFO"):
            ports = {}
            for word in line.split()[1:]:
                name, _, kind = word.partition(":")
                if kind not in ("I", "O", "B", "P", "G"):
                    raise CharError(f"{path}: port {word!r} has no direction I, O, B, P or G")
                ports[name] = kind
            return ports
    raise CharError(f"{path}: no *.PININFO line")


def lef_size(path):
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", read(path), re.M)
    if not match:
        raise CharError(f"{path}: no SIZE line")
    return float(match[1]), float(match[2])


def nets(path, cell):
    """Every net of the extracted subcircuit, ports first."""
    text = read(path)
    match = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise CharError(f"{path}: no subcircuit {cell}")
    ports = match[1].split()
    found = list(ports)
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx":
            nodes = [word for word in words[1:5]]
        elif words[0][0] in "CcRr":
            nodes = words[1:3]
        else:
            raise CharError(f"{path}: cannot read the line {line.strip()!r}")
        found += [node for node in nodes if node not in found]
    return ports, found


class Cell:
    def __init__(self, name, entry, folders):
        self.name = name
        self.ports = pininfo(folders["cells"] / f"{name}.sp")
        self.inputs = [pin for pin, kind in self.ports.items() if kind == "I"]
        self.outputs = [pin for pin, kind in self.ports.items() if kind == "O"]
        self.width, self.height = lef_size(folders["lef"] / f"{name}.lef")
        self.area = round(self.width * self.height, 6)
        self.physical = entry.get("physical", False)
        self.functions = {}
        if self.physical:
            if self.inputs or self.outputs:
                raise CharError(f"{name}: a physical cell has no signal pins")
            return
        for output in self.outputs:
            if output not in entry.get("function", {}):
                raise CharError(f"{name}: output {output} has no function")
            function = Function(entry["function"][output])
            if unknown := [pin for pin in function.pins if pin not in self.inputs]:
                raise CharError(f"{name}: function of {output} names {unknown[0]}, which is no input")
            self.functions[output] = function
        self.netlist = folders["extracted"] / f"{name}.spice"
        if not self.netlist.exists():
            raise CharError(f"{name}: no extracted netlist {self.netlist}")
        ports, self.nets = nets(self.netlist, name)
        if sorted(ports) != sorted(self.ports):
            raise CharError(f"{name}: the extracted ports {ports} differ from the netlist's {list(self.ports)}")
        self.order = ports
        self.arcs = {output: arcs(function, self.inputs) for output, function in self.functions.items()}

    def instance(self):
        return f"xdut {' '.join(self.order)} {self.name}"

    def supplies(self, vdd):
        lines = []
        for port, kind in self.ports.items():
            if kind == "P":
                lines.append(f"v{port.lower()} {port} 0 {vdd}")
            elif kind == "G":
                lines.append(f"v{port.lower()} {port} 0 0")
        return lines

    def supply(self):
        return next(port for port, kind in self.ports.items() if kind == "P").lower()


# WORKERS

class Pool:
    """A fixed count of workers, each with its own run folder and its own core."""

    def __init__(self, work, count):
        cores = sorted(os.sched_getaffinity(0))
        self.count = max(1, min(count, len(cores)))
        self.cores = cores[: self.count]
        self.work = work
        self.lock = threading.Lock()

    def place(self):
        if not hasattr(self.local, "index"):
            with self.lock:
                self.local.index = next(self.counter)
        index = self.local.index
        return self.work / f"worker{index}", self.cores[index]

    def map(self, function, jobs):
        self.local, self.counter = threading.local(), itertools.count()
        with concurrent.futures.ThreadPoolExecutor(self.count) as executor:
            return list(executor.map(lambda job: function(job, *self.place()), jobs))


def nproc():
    done = subprocess.run(["nproc"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip().isdigit():
        raise CharError("nproc gave no count of processors")
    return int(done.stdout)


# DC: FUNCTION, LEAKAGE AND THE SAVED OPERATING POINT

def dc(job, folder, core):
    cell, corner = job
    vdd = corner["vdd"]
    body = [cell.instance(), *cell.supplies(vdd)]
    body += [f"v{pin.lower()} {pin} 0 0" for pin in cell.inputs]
    control, names = [], []
    vectors = states(cell.inputs)
    for k, state in enumerate(vectors):
        control += [f"alter v{pin.lower()} dc={vdd * value}" for pin, value in state.items()]
        control.append("op")
        control.append(f"let s{k}_supply = i(v{cell.supply()})")
        names.append(f"s{k}_supply")
        for output in cell.outputs:
            control.append(f"let s{k}_{output.lower()} = v({output})")
            names.append(f"s{k}_{output.lower()}")
        if k == 0:
            for n, net in enumerate(cell.nets):
                control.append(f"let node{n} = v({net if net in cell.ports else 'xdut.' + net})")
                names.append(f"node{n}")
        control.append("print " + " ".join(name for name in names if name.startswith(f"s{k}_") or (k == 0 and name.startswith("node"))))
    name = f"{cell.name}_{corner['name']}_dc"
    where = f"{cell.name} at {corner['name']}, DC"
    log = spice.run(spice.deck(where, corner, cell.netlist.resolve(), body, control), folder, name, core)
    values = spice.measures(log, names, where)

    leakage = []
    for k, state in enumerate(vectors):
        for output, function in cell.functions.items():
            level = values[f"s{k}_{output.lower()}"]
            expected = function(state) * vdd
            if not at_level(level, expected, vdd, LEVEL):
                raise CharError(f"{where}: {output} is {level:.3g} V with {state}, where the function {function.text} gives {expected:g} V")
        power = -values[f"s{k}_supply"] * vdd
        if power < 0:
            raise CharError(f"{where}: the supply takes in current in state {state}")
        leakage.append((state, power))
    saved = {net: values[f"node{n}"] for n, net in enumerate(cell.nets)}
    return {"leakage": leakage, "saved": saved}


# TRANSIENT: ONE RUN PER TABLE POINT

def schedule(cell):
    """Input events from the all-low state that make every arc's edges, each under its side state."""
    state = dict.fromkeys(cell.inputs, 0)
    events = []
    wanted = []
    for output, found in cell.arcs.items():
        for pin, sides in found.items():
            for side, _ in sides:
                if (pin, side) not in wanted:
                    wanted.append((pin, side))
    for pin, side in wanted:
        for other, value in side.items():
            if state[other] != value:
                events.append((other, value, None))
                state[other] = value
        if state[pin]:
            events.append((pin, 0, None))
            state[pin] = 0
        for value in (1, 0):
            events.append((pin, value, (pin, side)))
            state[pin] = value
    return events


def window(table, slew, load):
    return slew * table["ramp_per_slew"] + table["settle_ns"] * 1e-9 + table["settle_ns_per_pf"] * load * 1e-9 / 1e-12


def point(job, folder, core):
    cell, corner, table, saved, i, j = job
    vdd = corner["vdd"]
    slew, load = table["slews"][i], table["loads"][j]
    ramp = slew * table["ramp_per_slew"]
    period = window(table, slew, load)
    start = table["start_ns"] * 1e-9
    events = schedule(cell)
    stop = start + period * len(events)

    state = dict.fromkeys(cell.inputs, 0)
    waves = {pin: [(0.0, 0.0)] for pin in cell.inputs}
    control, names, edges, ends = [], [], [], []
    for k, (pin, value, arc) in enumerate(events):
        time = start + k * period
        before = dict(state)
        state[pin] = value
        waves[pin] += [(time, (1 - value) * vdd), (time + ramp, value * vdd)]
        for output, function in cell.functions.items():
            tag = f"w{k}_{output.lower()}"
            control.append(f"meas tran {tag} find v({output}) at={time + period * 0.999:.6e}")
            names.append(tag)
            ends.append((tag, output, function(state) * vdd, pin, value))
        if arc is None:
            continue
        for output, function in cell.functions.items():
            low, high = function(before), function(state)
            if low == high:
                continue
            edge = "rise" if high else "fall"
            pin_edge = "rise" if value else "fall"
            tag = f"e{k}_{output.lower()}"
            lower, upper = table["slew_lower"], table["slew_upper"]
            first, last = (lower, upper) if high else (upper, lower)
            control += [
                f"meas tran {tag}_d trig v({pin}) val={vdd / 2} {pin_edge}=1 td={time:.6e} targ v({output}) val={vdd / 2} {edge}=1 td={time:.6e}",
                f"meas tran {tag}_t trig v({output}) val={first * vdd} {edge}=1 td={time:.6e} targ v({output}) val={last * vdd} {edge}=1 td={time:.6e}",
                f"meas tran {tag}_s integ i(v{cell.supply()}) from={time:.6e} to={time + period:.6e}",
                f"meas tran {tag}_q integ i(v{pin.lower()}) from={time:.6e} to={time + period:.6e}",
            ]
            names += [f"{tag}_{part}" for part in "dtsq"]
            edges.append({"tag": tag, "pin": pin, "side": arc[1], "output": output, "edge": edge,
                          "pin_edge": pin_edge, "after": dict(state)})

    body = [cell.instance(), *cell.supplies(vdd)]
    for pin, wave in waves.items():
        points = " ".join(f"{time:.6e} {volts:g}" for time, volts in wave)
        body.append(f"v{pin.lower()} {pin} 0 pwl({points})")
    body += [f"c{output.lower()}_load {output} 0 {load:.6e}" for output in cell.outputs]
    body += [f".ic v({net if net in cell.ports else 'xdut.' + net})={volts:.6e}" for net, volts in saved.items()
             if net not in cell.inputs and cell.ports.get(net) not in ("P", "G")]
    step = min(table["step_ps"] * 1e-12, ramp / 10)
    control = [f"tran {step:.4e} {stop:.6e}", *control]
    name = f"{cell.name}_{corner['name']}_s{i}_l{j}"
    where = f"{cell.name} at {corner['name']}, slew {slew * 1e9:g} ns, load {load * 1e12:g} pF"
    log = spice.run(spice.deck(where, corner, cell.netlist.resolve(), body, control), folder, name, core)
    levels = spice.measures(log, [tag for tag, *_ in ends], where)
    for tag, output, expected, pin, value in ends:
        if not at_level(levels[tag], expected, vdd, SETTLED):
            raise CharError(f"{where}: {output} sits at {levels[tag]:.4g} V at the end of the window of {pin} "
                            f"{'rising' if value else 'falling'}, where the function gives {expected:g} V")
    values = spice.measures(log, [name for name in names if name not in levels], where)
    found = []
    for edge in edges:
        found.append({**edge, "delay": values[f"{edge['tag']}_d"], "transition": values[f"{edge['tag']}_t"],
                      "supply_energy": -values[f"{edge['tag']}_s"] * vdd, "input_charge": -values[f"{edge['tag']}_q"],
                      "window": period})
    return {"i": i, "j": j, "edges": found}


# TABLES

def key(side):
    return tuple(sorted(side.items()))


def assemble(cell, corner, table, dc_result, points):
    vdd = corner["vdd"]
    size = (len(table["slews"]), len(table["loads"]))
    leakage = {key(state): power for state, power in dc_result["leakage"]}
    grid = {}
    for result in points:
        for edge in result["edges"]:
            energy = edge["supply_energy"] - leakage[key(edge["after"])] * edge["window"]
            if edge["edge"] == "rise":
                energy -= table["loads"][result["j"]] * vdd ** 2
            entry = grid.setdefault((edge["output"], edge["pin"], key(edge["side"]), edge["edge"]),
                                    {part: [[None] * size[1] for _ in range(size[0])] for part in ("delay", "transition", "energy")})
            for part, value in (("delay", edge["delay"]), ("transition", edge["transition"]), ("energy", energy)):
                if entry[part][result["i"]][result["j"]] is not None:
                    raise CharError(f"{cell.name}: two edges for one table entry")
                entry[part][result["i"]][result["j"]] = value

    pins = {}
    for output, found in cell.arcs.items():
        timing = []
        for pin, sides in found.items():
            parts = {side_key: {edge: grid[(output, pin, side_key, edge)] for edge in ("rise", "fall")}
                     for side_key in (key(side) for side, _ in sides)}
            senses = {sense for _, sense in sides}
            if len(senses) == 1 and len(sides) == 1:
                side, sense = sides[0]
                timing.append(arc(pin, sense, None, parts[key(side)]))
                continue
            for side, sense in sides:
                timing.append(arc(pin, sense, side, parts[key(side)]))
            worst = {edge: {part: slowest([parts[side_key][edge][part] for side_key in parts])
                            for part in ("delay", "transition", "energy")} for edge in ("rise", "fall")}
            timing.append(arc(pin, senses.pop() if len(senses) == 1 else "non_unate", None, worst))
        transitions = [one[part] for one in timing for part in ("rise_transition", "fall_transition")]
        load, bound = output_limit(table["slews"], table["loads"], transitions, table["slews"][-1])
        pins[output] = {"timing": timing, "max_capacitance": load, "bound_by_slew": bound}

    capacitance = {}
    i, j = table["capacitance_point"]
    for pin in cell.inputs:
        charges = {"rise": [], "fall": []}
        for edge in next(result for result in points if (result["i"], result["j"]) == (i, j))["edges"]:
            if edge["pin"] == pin:
                charges[edge["pin_edge"]].append(abs(edge["input_charge"]) / vdd)
        if not charges["rise"] or not charges["fall"]:
            raise CharError(f"{cell.name}: pin {pin} has no edge to take its capacitance from")
        capacitance[pin] = {edge: sum(values) / len(values) for edge, values in charges.items()}
    return {"pins": pins, "capacitance": capacitance, "leakage": dc_result["leakage"]}


def arc(pin, sense, side, parts):
    when, sdf = condition(dict(side)) if side else (None, None)
    return {"pin": pin, "sense": sense, "when": when, "sdf_cond": sdf,
            "cell_rise": parts["rise"]["delay"], "rise_transition": parts["rise"]["transition"],
            "cell_fall": parts["fall"]["delay"], "fall_transition": parts["fall"]["transition"],
            "rise_energy": parts["rise"]["energy"], "fall_energy": parts["fall"]["energy"]}


# MAIN

def library_name(corner):
    volts = f"{corner['vdd']:.1f}".replace(".", "p")
    return f"onrow_hv_{corner['process']}_{volts}V_{corner['temp']:g}C"


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def table_line(text, name):
    """The line of a [table] entry, or of the [table] header when the entry is not found."""
    section, header = None, 1
    for number, line in enumerate(text.splitlines(), 1):
        if match := re.match(r"\s*\[\s*([^\]]*?)\s*\]", line):
            section = match[1]
            header = number if section == "table" else header
        elif section == "table" and re.match(rf"\s*{name}\s*=", line):
            return number
    return header


def settings(path):
    text = read(path)
    config = tomllib.loads(text)
    table = config.get("table")
    if not isinstance(table, dict) or not table:
        raise CharError(f"{path}: no [table]")
    needed = ("slews_ns", "loads_pf", "slew_lower", "slew_upper", "settle_ns", "settle_ns_per_pf", "start_ns", "step_ps",
              "capacitance_point")
    if missing := [name for name in needed if name not in table]:
        raise CharError(f"{path}:{table_line(text, missing[0])}: [table] has no {missing[0]}")

    def refuse(name, reason):
        raise CharError(f"{path}:{table_line(text, name)}: {name} {reason}")

    for name in ("slews_ns", "loads_pf"):
        values = table[name]
        if (not isinstance(values, list) or not all(map(is_number, values)) or len(values) < 2
                or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0):
            refuse(name, "must rise from above zero, with two entries at least")
    for name in ("slew_lower", "slew_upper", "settle_ns", "settle_ns_per_pf", "start_ns", "step_ps"):
        if not is_number(table[name]):
            refuse(name, "must be a finite number")
    if not 0 < table["slew_lower"] < 1:
        refuse("slew_lower", "must lie between 0 and 1")
    if not table["slew_lower"] < table["slew_upper"] < 1:
        refuse("slew_upper", "must lie above slew_lower and below 1")
    for name in ("start_ns", "step_ps"):
        if table[name] <= 0:
            refuse(name, "must be above zero")
    for name in ("settle_ns", "settle_ns_per_pf"):
        if table[name] < 0:
            refuse(name, "must not be below zero")
    point = table["capacitance_point"]
    if (not isinstance(point, list) or len(point) != 2 or not all(isinstance(k, int) and not isinstance(k, bool) for k in point)
            or not 0 <= point[0] < len(table["slews_ns"]) or not 0 <= point[1] < len(table["loads_pf"])):
        refuse("capacitance_point", "must be a slew index and a load index of the table")
    table["slews"] = [value * 1e-9 for value in table["slews_ns"]]
    table["loads"] = [value * 1e-12 for value in table["loads_pf"]]
    table["ramp_per_slew"] = 1 / (table["slew_upper"] - table["slew_lower"])
    return config, table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty tables from ngspice runs on the extracted cells")
    parser.add_argument("--config", type=Path, default=Path("char/cells.toml"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/onrow.limits.toml"))
    parser.add_argument("--cells", type=Path, default=Path("cells"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--work", type=Path, default=Path("build/char"))
    parser.add_argument("--jobs", type=int, default=None, help="workers (default: nproc)")
    parser.add_argument("--corner", action="append", help="a corner's name (default: every corner)")
    parser.add_argument("--cell", action="append", help="a cell's name (default: every cell)")
    args = parser.parse_args(argv)
    try:
        config, table = settings(args.config)
        corners = tomllib.loads(read(args.limits)).get("corner", [])
        if not corners:
            raise CharError(f"{args.limits}: no [[corner]]")
        if args.corner:
            if unknown := [name for name in args.corner if name not in [corner["name"] for corner in corners]]:
                raise CharError(f"no corner {unknown[0]} in {args.limits}")
            corners = [corner for corner in corners if corner["name"] in args.corner]
        names = args.cell or list(config.get("cell", {}))
        folders = {"cells": args.cells, "lef": args.lef, "extracted": args.extracted}
        cells = [Cell(name, config.get("cell", {}).get(name) or fail(f"{args.config}: no cell {name}"), folders) for name in names]
        pool = Pool(args.work, args.jobs or nproc())
        print(f"char: {len(cells)} cells, {len(corners)} corners, {len(table['slews'])} x {len(table['loads'])} tables, {pool.count} workers", flush=True)

        logic = [(cell, corner) for corner in corners for cell in cells if not cell.physical]
        dc_results = dict(zip(((cell.name, corner["name"]) for cell, corner in logic), pool.map(dc, logic)))
        jobs = [(cell, corner, table, dc_results[cell.name, corner["name"]]["saved"], i, j)
                for cell, corner in logic for i in range(len(table["slews"])) for j in range(len(table["loads"]))]
        results = pool.map(point, jobs)

        args.out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            data = {}
            for cell in cells:
                if cell.physical:
                    continue
                mine = [result for job, result in zip(jobs, results) if job[0] is cell and job[1] is corner]
                data[cell.name] = assemble(cell, corner, table, dc_results[cell.name, corner["name"]], mine)
                report = args.work / corner["name"] / f"{cell.name}.json"
                report.parent.mkdir(parents=True, exist_ok=True)
                report.write_text(json.dumps({"corner": corner, "slews": table["slews"], "loads": table["loads"],
                                              "points": mine, "cell": data[cell.name]}, indent=1, default=list))
                for output, pin in data[cell.name]["pins"].items():
                    if pin["bound_by_slew"]:
                        print(f"char: {cell.name}/{output} at {corner['name']}: the output transition passes the last slew "
                              f"index ({table['slews_ns'][-1]:g} ns) within the load index, so max_capacitance is "
                              f"{pin['max_capacitance'] * 1e12:.4g} pF")
            name = library_name(corner)
            path = args.out / f"{name}.lib"
            path.write_text(libwrite.library(name, corner, table, cells, data))
            print(f"char: wrote {path}")
    except (CharError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0


def fail(text):
    raise CharError(text)


if __name__ == "__main__":
    sys.exit(main())
