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
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic import CharError, Function, Machine, at_level, condition, output_limit, races, reduce, slowest, states  # noqa: E402
from logic import support, timing_arcs  # noqa: E402
import libwrite  # noqa: E402
import spice  # noqa: E402

SETTLED = 0.002  # share of the supply within which every output must sit at the end of every window
LEVEL = 0.10  # share of the supply within which a DC output, or an output at the end of a race, must sit at its rail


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
        self.latches = {}
        if self.physical:
            if self.inputs or self.outputs:
                raise CharError(f"{name}: a physical cell has no signal pins")
            return
        for state, spec in entry.get("latch", {}).items():
            if state in self.ports or not isinstance(spec, dict) or sorted(spec) != ["data_in", "enable"]:
                raise CharError(f"{name}: latch {state} needs a name that is no port, an enable and a data_in")
            self.latches[state] = (Function(spec["enable"]), Function(spec["data_in"]))
        for output in self.outputs:
            if output not in entry.get("function", {}):
                raise CharError(f"{name}: output {output} has no function")
            function = Function(entry["function"][output])
            if unknown := [pin for pin in function.pins if pin not in self.inputs + list(self.latches)]:
                raise CharError(f"{name}: function of {output} names {unknown[0]}, which is no input or latch")
            self.functions[output] = function
        legal = Function(entry["legal"]) if entry.get("legal") else None
        self.static = Function(entry["static"]) if entry.get("static") else None
        if self.static and (unknown := [pin for pin in self.static.pins if pin not in self.inputs + list(self.latches)]):
            raise CharError(f"{name}: static names {unknown[0]}, which is no input or latch")
        try:
            self.machine = Machine(self.inputs, self.functions, self.latches, legal)
            self.arcs, self.edge_arcs = timing_arcs(self.machine)
            self.support = {output: support(self.machine, output) for output in self.outputs}
        except CharError as error:
            raise CharError(f"{name}: {error}") from None
        self.storage = bool(self.latches)
        self.netlist = folders["extracted"] / f"{name}.spice"
        if not self.netlist.exists():
            raise CharError(f"{name}: no extracted netlist {self.netlist}")
        ports, self.nets = nets(self.netlist, name)
        if sorted(ports) != sorted(self.ports):
            raise CharError(f"{name}: the extracted ports {ports} differ from the netlist's {list(self.ports)}")
        self.order = ports

    def held(self, state):
        """Whether a state holds its outputs with no input driving them, so that it has a DC operating point."""
        return self.static is None or self.static(self.machine.levels(state)) == 1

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
    if cell.storage:
        return dc_stored(job, folder, core)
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


def dc_stored(job, folder, core):
    """The DC run of a cell with latches, in two operating points of one copy of the cell for each state that it holds
    statically. The first takes the states in which every latch takes its data, whose operating point is unique. The
    second takes the others, each started (.nodeset on every net) from the first's state that stores the same values
    with the fewest inputs apart, so that it settles where the latches hold those values."""
    cell, corner = job
    vdd, machine = corner["vdd"], cell.machine
    held = [state for state in machine.states if cell.held(state)]
    if machine.start not in held:
        raise CharError(f"{cell.name}: static leaves out the start state {machine.levels(machine.start)}")
    where = f"{cell.name} at {corner['name']}, DC"
    open_states = [state for state in held if len(machine.enabled(state[0])) == len(machine.latches)]
    found = operating_points(cell, corner, open_states, {}, folder, core, f"{cell.name}_{corner['name']}_dc")
    guides = {}
    for state in held:
        if state not in found:
            same = [other for other in open_states if other[1] == state[1]]
            if not same:
                raise CharError(f"{where}: no state that takes its data stores {machine.levels(state)}")
            guides[state] = found[min(same, key=lambda other: sum(a != b for a, b in zip(other[0], state[0])))]["nets"]
    found |= operating_points(cell, corner, list(guides), guides, folder, core, f"{cell.name}_{corner['name']}_dc_held")

    leakage, levels = [], []
    for state in held:
        shown = machine.shown(state)
        for output in cell.outputs:
            level = found[state]["nets"][output]
            if not at_level(level, shown[output] * vdd, vdd, LEVEL):
                raise CharError(f"{where}: {output} is {level:.3g} V in {machine.levels(state)}, where it should hold "
                                f"{shown[output] * vdd:g} V")
        power = -found[state]["supply"] * vdd
        if power < 0:
            raise CharError(f"{where}: the supply takes in current in state {machine.levels(state)}")
        leakage.append((state, power))
        levels.append({**dict(zip(machine.inputs, state[0])), **shown})
    # Each leakage state is named by the fewest of its inputs and outputs that single it out among all the states,
    # those held by charge alone too, since Liberty's function knows no difference.
    every = [{**dict(zip(machine.inputs, state[0])), **machine.shown(state)} for state in machine.states]
    named = [(reduce(mine, every), power) for mine, (_, power) in zip(levels, leakage)]
    for k, (when, _) in enumerate(named):
        if when in [other for other, _ in named[:k]]:
            raise CharError(f"{where}: two held states show the same levels {when}, which no leakage when can tell apart")
    return {"leakage": named, "states": leakage, "saved": {state: found[state]["nets"] for state in held}}


def operating_points(cell, corner, states, guides, folder, core, name):
    """{state: {"supply": its supply current, "nets": every net's voltage}} from one operating point of a copy of the
    cell for each state, each copy's nets set (.nodeset) to its guide's voltages where it has one."""
    if not states:
        return {}
    vdd, machine = corner["vdd"], cell.machine
    power = next(port for port, kind in cell.ports.items() if kind == "P")
    # The many copies take more than ngspice's 100 first iterations.
    body, control, names = [".option klu itl1=1000"], ["op"], []
    for k, state in enumerate(states):
        nodes = {net: f"{net.lower()}_{k}" if net in cell.ports else f"xdut{k}.{net}" for net in cell.nets}
        body.append(f"xdut{k} {' '.join(nodes[port] for port in cell.order)} {cell.name}")
        levels = dict(zip(machine.inputs, state[0]))
        for port, kind in cell.ports.items():
            volts = vdd if kind == "P" else 0 if kind == "G" else vdd * levels[port] if kind == "I" else None
            if volts is not None:
                body.append(f"v{nodes[port]} {nodes[port]} 0 {volts:g}")
        body += [f".nodeset v({nodes[net]})={volts:.6e}" for net, volts in guides.get(state, {}).items()
                 if net not in cell.inputs and cell.ports.get(net) not in ("P", "G")]
        mine = [f"s{k}_supply"] + [f"s{k}_n{n}" for n in range(len(cell.nets))]
        control.append(f"let s{k}_supply = i(v{nodes[power]})")
        control += [f"let s{k}_n{n} = v({nodes[net]})" for n, net in enumerate(cell.nets)]
        control.append("print " + " ".join(mine))
        names += mine
    where = f"{cell.name} at {corner['name']}, DC"
    log = spice.run(spice.deck(where, corner, cell.netlist.resolve(), body, control), folder, name, core, recovered=True)
    values = spice.measures(log, names, where)
    return {state: {"supply": values[f"s{k}_supply"], "nets": {net: values[f"s{k}_n{n}"] for n, net in enumerate(cell.nets)}}
            for k, state in enumerate(states)}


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


def events(cell):
    """[(state, pins that move, whether measured)] of a cell of logic alone, in the order of its schedule."""
    machine = cell.machine
    state, found = machine.start, []
    for pin, value, arc in schedule(cell):
        found.append((state, (pin,), arc is not None))
        state = machine.step(state, (pin,))
    return found


def window(table, slew, load, loaded=True):
    """An edge's window: its ramp and the settling time, with the time per pF of load where an output switches."""
    return slew * table["ramp_per_slew"] + table["settle_ns"] * 1e-9 + table["settle_ns_per_pf"] * load * 1e-9 / 1e-12 * loaded


def transient(table, ramp, stop):
    """ngspice's tran: a print step of step_ps and at most a tenth of the ramp, and time steps up to max_step_ps that
    its truncation error sets."""
    return f"tran {min(table['step_ps'] * 1e-12, ramp / 10):.4e} {stop:.6e} 0 {table['max_step_ps'] * 1e-12:.4e}"


def changes(cell, quiet=True):
    """[(state, pins that move, whether measured)] of a cell with latches or legal inputs: every change between held
    states that switches an output, measured, then where quiet is true, for each pin and edge that none of them makes,
    the first change between held states that makes it, for the pin's capacitance alone."""
    machine = cell.machine
    found = [(state, moved, True) for state, moved, after in machine.changes
             if machine.shown(state) != machine.shown(after) and cell.held(state) and cell.held(after)]
    for pin in cell.inputs if quiet else []:
        for level in (1, 0):
            if not any(pin in moved and machine.levels(machine.step(state, moved))[pin] == level for state, moved, _ in found):
                extra = next(((state, moved) for state, moved, after in machine.changes if pin in moved
                              and machine.levels(after)[pin] == level and cell.held(state) and cell.held(after)), None)
                if extra is None:
                    raise CharError(f"{cell.name}: no change between held states moves {pin} to {level}")
                found.append((*extra, False))
    return found


def edge_measures(cell, table, vdd, k, time, moved, switching, after_shown, levels, before, node, names, edges):
    """The measure lines of event k: each switching output's transition, and its delay from each moved pin that it
    depends on. The names of the measures go into names and each delay's description into edges; node gives the
    simulated net of a pin."""
    control = []
    for output in switching:
        edge = "rise" if after_shown[output] else "fall"
        tag = f"e{k}_{output.lower()}"
        lower, upper = table["slew_lower"], table["slew_upper"]
        first, last = (lower, upper) if after_shown[output] else (upper, lower)
        out = node(output)
        control.append(f"meas tran {tag}_t trig v({out}) val={first * vdd} {edge}=1 td={time:.6e} "
                       f"targ v({out}) val={last * vdd} {edge}=1 td={time:.6e}")
        names.append(f"{tag}_t")
        data, enable = cell.support[output]
        for pin in (pin for pin in moved if pin in data | enable):
            pin_edge = "rise" if levels[pin] else "fall"
            control.append(f"meas tran {tag}_{pin.lower()}_d trig v({node(pin)}) val={vdd / 2} {pin_edge}=1 "
                           f"td={time:.6e} targ v({out}) val={vdd / 2} {edge}=1 td={time:.6e}")
            names.append(f"{tag}_{pin.lower()}_d")
            side = None if pin in enable else {other: level for other, level in zip(cell.inputs, before) if other not in moved}
            edges.append({"tag": tag, "pin": pin, "side": side, "output": output, "edge": edge, "pin_edge": pin_edge,
                          "after": levels, "event": k, "switching": len(switching),
                          "rising": sum(after_shown[other] for other in switching)})
    return control


def point(job, folder, core):
    if job[0].storage or job[0].machine.legal is not None:
        return point_stored(job, folder, core)
    cell, corner, table, saved, i, j = job
    vdd, machine = corner["vdd"], cell.machine
    slew, load = table["slews"][i], table["loads"][j]
    ramp = slew * table["ramp_per_slew"]
    time = table["start_ns"] * 1e-9

    waves = {pin: [(0.0, machine.levels(machine.start)[pin] * vdd)] for pin in cell.inputs}
    control, names, edges, ends, moves = [], [], [], [], []
    for k, (state, moved, measured) in enumerate(events(cell)):
        after = machine.step(state, moved)
        before_shown, after_shown, levels = machine.shown(state), machine.shown(after), machine.levels(after)
        switching = [output for output in cell.outputs if before_shown[output] != after_shown[output]]
        period = window(table, slew, load, bool(switching))
        for pin in moved:
            waves[pin] += [(time, (1 - levels[pin]) * vdd), (time + ramp, levels[pin] * vdd)]
        for output in cell.outputs:
            tag = f"w{k}_{output.lower()}"
            control.append(f"meas tran {tag} find v({output}) at={time + period * 0.999:.6e}")
            names.append(tag)
            ends.append((tag, output, after_shown[output] * vdd, moved, levels))
        if measured:
            control.append(f"meas tran e{k}_s integ i(v{cell.supply()}) from={time:.6e} to={time + period:.6e}")
            names.append(f"e{k}_s")
        control += [f"meas tran e{k}_q_{pin.lower()} integ i(v{pin.lower()}) from={time:.6e} to={time + period:.6e}"
                    for pin in moved]
        names += [f"e{k}_q_{pin.lower()}" for pin in moved]
        moves.append({"event": k, "moved": list(moved), "measured": measured, "window": period,
                      "pin_edges": {pin: "rise" if levels[pin] else "fall" for pin in moved}})
        if measured:
            control += edge_measures(cell, table, vdd, k, time, moved, switching, after_shown, levels, state[0],
                                     lambda net: net, names, edges)
        time += period
    stop = time

    body = [cell.instance(), *cell.supplies(vdd)]
    for pin, wave in waves.items():
        points = " ".join(f"{moment:.6e} {volts:g}" for moment, volts in wave)
        body.append(f"v{pin.lower()} {pin} 0 pwl({points})")
    body += [f"c{output.lower()}_load {output} 0 {load:.6e}" for output in cell.outputs]
    body += [f".ic v({net if net in cell.ports else 'xdut.' + net})={volts:.6e}" for net, volts in saved.items()
             if net not in cell.inputs and cell.ports.get(net) not in ("P", "G")]
    control = [transient(table, ramp, stop), *control]
    body.append(f".option {table['options']}")
    name = f"{cell.name}_{corner['name']}_s{i}_l{j}"
    where = f"{cell.name} at {corner['name']}, slew {slew * 1e9:g} ns, load {load * 1e12:g} pF"
    log = spice.run(spice.deck(where, corner, cell.netlist.resolve(), body, control), folder, name, core)
    levels = spice.measures(log, [tag for tag, *_ in ends], where)
    for tag, output, expected, moved, after in ends:
        if not at_level(levels[tag], expected, vdd, SETTLED):
            what = " and ".join(f"{pin} {'rising' if after[pin] else 'falling'}" for pin in moved)
            raise CharError(f"{where}: {output} sits at {levels[tag]:.4g} V at the end of the window of {what}, "
                            f"where the function gives {expected:g} V")
    values = spice.measures(log, [name for name in names if name not in levels], where)
    for move in moves:
        if move["measured"]:
            move["supply_energy"] = -values[f"e{move['event']}_s"] * vdd
        move["input_charge"] = {pin: -values[f"e{move['event']}_q_{pin.lower()}"] for pin in move["moved"]}
    by_event = {move["event"]: move for move in moves}
    found = []
    for edge in edges:
        move = by_event[edge["event"]]
        found.append({**edge, "delay": values[f"{edge['tag']}_{edge['pin'].lower()}_d"],
                      "transition": values[f"{edge['tag']}_t"], "supply_energy": move["supply_energy"],
                      "input_charge": move["input_charge"][edge["pin"]], "window": move["window"]})
    return {"i": i, "j": j, "edges": found, "moves": moves}


def point_stored(job, folder, core):
    """One table point of a cell with latches: one transient of a copy of the cell for each change, each copy started
    from the saved operating point of the change's start (.nodeset on every net) and making its change at one time."""
    cell, corner, table, saved, i, j = job
    vdd, machine = corner["vdd"], cell.machine
    slew, load = table["slews"][i], table["loads"][j]
    ramp = slew * table["ramp_per_slew"]
    time = table["start_ns"] * 1e-9
    power = next(port for port, kind in cell.ports.items() if kind == "P")
    body, control, names, edges, ends, moves, stop = [], [], [], [], [], [], time
    # The changes that move no output serve the pins' capacitance alone, so they run at its table point only.
    for k, (state, moved, measured) in enumerate(changes(cell, [i, j] == list(table["capacitance_point"]))):
        nodes = {net: f"{net.lower()}_{k}" if net in cell.ports else f"xdut{k}.{net}" for net in cell.nets}
        after = machine.step(state, moved)
        start, levels = machine.levels(state), machine.levels(after)
        before_shown, after_shown = machine.shown(state), machine.shown(after)
        switching = [output for output in cell.outputs if before_shown[output] != after_shown[output]]
        period = window(table, slew, load, bool(switching))
        stop = max(stop, time + period)
        body.append(f"xdut{k} {' '.join(nodes[port] for port in cell.order)} {cell.name}")
        for port, kind in cell.ports.items():
            if kind in ("P", "G"):
                body.append(f"v{nodes[port]} {nodes[port]} 0 {vdd if kind == 'P' else 0:g}")
            elif kind == "I" and port in moved:
                body.append(f"v{nodes[port]} {nodes[port]} 0 pwl(0 {start[port] * vdd:g} {time:.6e} {start[port] * vdd:g} "
                            f"{time + ramp:.6e} {levels[port] * vdd:g})")
            elif kind == "I":
                body.append(f"v{nodes[port]} {nodes[port]} 0 {start[port] * vdd:g}")
        body += [f"c{nodes[output]}_load {nodes[output]} 0 {load:.6e}" for output in cell.outputs]
        body += [f".nodeset v({nodes[net]})={volts:.6e}" for net, volts in saved[state].items()
                 if net not in cell.inputs and cell.ports.get(net) not in ("P", "G")]
        for output in cell.outputs:
            for tag, moment, shown, after_state in ((f"b{k}_{output.lower()}", time * 0.999, before_shown, state),
                                                    (f"w{k}_{output.lower()}", time + period * 0.999, after_shown, after)):
                control.append(f"meas tran {tag} find v({nodes[output]}) at={moment:.6e}")
                names.append(tag)
                ends.append((tag, output, shown[output] * vdd, moved, machine.levels(after_state), tag[0] == "b"))
        if measured:
            control.append(f"meas tran e{k}_s integ i(v{nodes[power]}) from={time:.6e} to={time + period:.6e}")
            names.append(f"e{k}_s")
        control += [f"meas tran e{k}_q_{pin.lower()} integ i(v{nodes[pin]}) from={time:.6e} to={time + period:.6e}"
                    for pin in moved]
        names += [f"e{k}_q_{pin.lower()}" for pin in moved]
        moves.append({"event": k, "moved": list(moved), "measured": measured, "window": period,
                      "pin_edges": {pin: "rise" if levels[pin] else "fall" for pin in moved}})
        if measured:
            control += edge_measures(cell, table, vdd, k, time, moved, switching, after_shown, levels, state[0],
                                     nodes.__getitem__, names, edges)
    # The copies take more than ngspice's 100 first iterations for the operating point of their .nodeset.
    body += [f".option {table['options']}", ".option itl1=1000"]
    control = [transient(table, ramp, stop), *control]
    name = f"{cell.name}_{corner['name']}_s{i}_l{j}"
    where = f"{cell.name} at {corner['name']}, slew {slew * 1e9:g} ns, load {load * 1e12:g} pF"
    log = spice.run(spice.deck(where, corner, cell.netlist.resolve(), body, control), folder, name, core, recovered=True)
    levels = spice.measures(log, [tag for tag, *_ in ends], where)
    for tag, output, expected, moved, state, first in ends:
        if not at_level(levels[tag], expected, vdd, SETTLED):
            what = " and ".join(f"{pin} {'rising' if state[pin] else 'falling'}" for pin in moved)
            raise CharError(f"{where}: {output} sits at {levels[tag]:.4g} V at the "
                            + (f"start of the copy for {state}, which should hold" if first else
                               f"end of the window of {what}, where the function gives") + f" {expected:g} V")
    values = spice.measures(log, [name for name in names if name not in levels], where)
    for move in moves:
        if move["measured"]:
            move["supply_energy"] = -values[f"e{move['event']}_s"] * vdd
        move["input_charge"] = {pin: -values[f"e{move['event']}_q_{pin.lower()}"] for pin in move["moved"]}
    by_event = {move["event"]: move for move in moves}
    found = [{**edge, "delay": values[f"{edge['tag']}_{edge['pin'].lower()}_d"], "transition": values[f"{edge['tag']}_t"],
              "supply_energy": by_event[edge["event"]]["supply_energy"],
              "input_charge": by_event[edge["event"]]["input_charge"][edge["pin"]], "window": by_event[edge["event"]]["window"]}
             for edge in edges]
    return {"i": i, "j": j, "edges": found, "moves": moves}


# SETUP AND HOLD: A BISECTION OF EVERY RACE AT ONCE

KINDS = ("setup", "hold")


def race_run(cell, corner, table, slews, load, trials, folder, core, name):
    """One ngspice run of trials [(race, kind, gap)], each its own transient from the operating point of the race's start,
    in which its latches take their data, with the load on every output. A setup trial moves the data first and closes
    the latch the gap later, between the two 50 % crossings; a hold trial closes it first. Returns, for each trial, the
    outputs' last levels, their extremes and, for those that switch in a setup trial, the delays to their 50 % crossing
    and into the band of their new level, by (output, "middle" or "band") (None where the output never gets there)."""
    vdd, machine = corner["vdd"], cell.machine
    ramps = {"data": slews[0] * table["ramp_per_slew"], "closing": slews[1] * table["ramp_per_slew"]}
    body = [cell.instance(), *cell.supplies(vdd)]
    body += [f"v{pin.lower()} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    body += [f"c{output.lower()}_load {output} 0 {load:.6e}" for output in cell.outputs]
    body.append(f".option {table['race_options']}")
    control, plans, optional = [], [], []
    for n, (race, kind, gap) in enumerate(trials):
        state, moved, closing, _ = race
        order = [("data", moved), ("closing", closing)][:: 1 if kind == "setup" else -1]
        first, second = ramps[order[0][0]], ramps[order[1][0]]
        at = table["start_ns"] * 1e-9 + max(first / 2, second / 2 - gap)
        times = {order[0][0]: at, order[1][0]: at + gap}
        stop = max(times.values()) + max(ramps.values()) / 2 + window(table, 0, load)
        start = dict(zip(machine.inputs, state[0]))
        for pin in cell.inputs:
            points = [(0.0, start[pin] * vdd)]
            for role, pins in order:
                if pin in pins:
                    middle, ramp = times[role], ramps[role]
                    points += [(middle - ramp / 2, start[pin] * vdd), (middle + ramp / 2, (1 - start[pin]) * vdd)]
            points.append((stop + 1e-9, points[-1][1]))
            control.append(f"alter @v{pin.lower()}[pwl] = [ {' '.join(f'{t:.6e} {v:g}' for t, v in points)} ]")
        control.append(transient(table, min(ramps.values()), stop))
        final = machine.step(machine.step(state, order[0][1]), order[1][1])
        before, after = machine.shown(state), machine.shown(final)
        delays = {}
        for output in cell.outputs:
            tag = f"t{n}_{output.lower()}"
            control += [f"meas tran {tag}_v find v({output}) at={stop - 1e-12:.6e}",
                        f"meas tran {tag}_hi max v({output}) from=0 to={stop:.6e}",
                        f"meas tran {tag}_lo min v({output}) from=0 to={stop:.6e}"]
            if kind == "setup" and before[output] != after[output]:
                # The output follows the data before the latch closes and can fall back after it, when the loop
                # through the outputs decides, with no push-out of its 50 % crossing. Its last entry into the band of
                # LEVEL around the new level shows that decision, so both delays are measured.
                pin = moved[0]
                pin_edge = "fall" if start[pin] else "rise"
                for part, level in (("d", vdd / 2), ("b", (1 - LEVEL) * vdd if after[output] else LEVEL * vdd)):
                    control.append(f"meas tran {tag}_{part} trig v({pin}) val={vdd / 2} {pin_edge}=1 "
                                   f"targ v({output}) val={level:g} {'rise' if after[output] else 'fall'}=LAST")
                    delays[output, {"d": "middle", "b": "band"}[part]] = f"{tag}_{part}"
                    optional.append(f"{tag}_{part}")
        control.append("destroy all")
        plans.append((before, after, delays))
    where = (f"{cell.name} at {corner['name']}, races at slews {slews[0] * 1e9:g} ns and {slews[1] * 1e9:g} ns"
             f" and load {load * 1e12:g} pF")
    log = spice.run(spice.deck(where, corner, cell.netlist.resolve(), body, control), folder, name, core)
    names = [f"t{n}_{output.lower()}_{part}" for n in range(len(trials)) for output in cell.outputs for part in ("v", "hi", "lo")]
    values = spice.measures(log, names + optional, where, optional)
    found = []
    for n, (before, after, delays) in enumerate(plans):
        found.append({"before": before, "after": after,
                      "levels": {output: values[f"t{n}_{output.lower()}_v"] for output in cell.outputs},
                      "extremes": {output: (values[f"t{n}_{output.lower()}_lo"], values[f"t{n}_{output.lower()}_hi"])
                                   for output in cell.outputs},
                      "delays": {output: values[tag] for output, tag in delays.items()}})
    return found


def passes(outcome, reference, vdd, table):
    """Whether a race ends as it should: every output within LEVEL of the level that the order of the moves gives, an
    output that should stand moving toward the other rail by at most hold_glitch of the supply, and both delays of a
    switching output (to its 50 % crossing and into the band of its new level) at most setup_push_out above their
    values with the data early (reference)."""
    for output, level in outcome["levels"].items():
        if not at_level(level, outcome["after"][output] * vdd, vdd, LEVEL):
            return False
        low, high = outcome["extremes"][output]
        if outcome["before"][output] == outcome["after"][output]:
            if (high if outcome["after"][output] == 0 else vdd - low) > table["hold_glitch"] * vdd:
                return False
    for output, delay in outcome["delays"].items():
        if delay is None or reference is not None and delay > (1 + table["setup_push_out"]) * reference[output]:
            return False
    return True


def constraint(job, folder, core):
    """Setup and hold of every race at one pair of slews (data, closing edge) and one load k of the setup's load index
    on every output, the hold at the first load only: a bracket of the two ramps and bracket_ns on either side, and
    bracket_ns_per_pf of the load beyond its late end, whose late end must pass and early end fail, then
    bisection_steps halvings, each one ngspice run of every race that may still be the greatest of a table. The value
    is the passing end of the last bracket."""
    cell, corner, table, i, j, k = job
    vdd = corner["vdd"]
    slews = (table["constraint_slews"][i], table["constraint_slews"][j])
    load = table["constraint_loads"][k]
    span = (slews[0] + slews[1]) * table["ramp_per_slew"] / 2 + table["bracket_ns"] * 1e-9
    late_end = span + table["bracket_ns_per_pf"] * load * 1e-9 / 1e-12
    found = races(cell.machine)
    pairs = [(race, kind) for race in found for kind in (KINDS if k == 0 else ("setup",))]
    stem = f"{cell.name}_{corner['name']}_c{i}_{j}_{k}"
    ends = race_run(cell, corner, table, slews, load, [(race, kind, gap) for race, kind in pairs for gap in (-span, late_end)],
                    folder, core, f"{stem}_bracket")
    references = []
    for n, (race, kind) in enumerate(pairs):
        early, late = ends[2 * n], ends[2 * n + 1]
        what = f"{describe(cell, race, kind)} at {load * 1e12:g} pF"
        if not passes(late, None, vdd, table):
            raise CharError(f"{cell.name} at {corner['name']}: {what} fails at {late_end * 1e9:.4g} ns, the late end of its bracket")
        if passes(early, late["delays"], vdd, table):
            raise CharError(f"{cell.name} at {corner['name']}: {what} passes at {-span * 1e9:.4g} ns, the early end of its bracket")
        references.append(late["delays"])
    low, high = [-span] * len(pairs), [late_end] * len(pairs)
    keys = [limits_of(cell.machine, race, kind) for race, kind in pairs]
    active = list(range(len(pairs)))
    for count in range(table["bisection_steps"]):
        middle = {n: (low[n] + high[n]) / 2 for n in active}
        outcomes = race_run(cell, corner, table, slews, load, [(*pairs[n], middle[n]) for n in active], folder, core,
                            f"{stem}_step{count}")
        for n, outcome in zip(active, outcomes):
            if passes(outcome, references[n], vdd, table):
                high[n] = middle[n]
            else:
                low[n] = middle[n]
        # A race whose passing end lies below the failing end of another race of each table that it feeds cannot be
        # the greatest of any, so it is halved no further.
        active = [n for n in active if not all(any(high[n] < low[m] for m in active if key in keys[m]) for key in keys[n])]
    return {"i": i, "j": j, "k": k, "values": [(race, kind, value) for (race, kind), value in zip(pairs, high)],
            "resolution": (late_end + span) / 2 ** table["bisection_steps"]}


def limits_of(machine, race, kind):
    """The tables that a race feeds: (data pin, enable pin, timing_type, the data pin's edge)."""
    state, moved, closing, stake = race
    after = dict(zip(machine.inputs, machine.flip(state[0], moved + closing)))
    return [(pin, related, f"{kind}_{'rising' if after[related] else 'falling'}", "rise" if after[pin] else "fall")
            for data_pins, enable_pins in stake.values() for pin in data_pins for related in enable_pins]


def describe(cell, race, kind):
    state, moved, closing, _ = race
    levels = cell.machine.levels(state)
    return (f"the {kind} race of {'+'.join(moved)} against {'+'.join(closing)} from "
            + " ".join(f"{pin}={levels[pin]}" for pin in cell.inputs))


def related_output(cell, pin):
    """The one output whose latch takes its data from pin, which a setup's load index names."""
    found = [output for output, function in cell.functions.items()
             if any(name in cell.latches and pin in cell.latches[name][1].pins for name in function.pins)]
    if len(found) != 1:
        raise CharError(f"{cell.name}: the setup of {pin} needs one output whose latch takes {pin} as its data, not {len(found)}")
    return found[0]


def constraint_tables(cell, table, results):
    """[{pin, related, kind, rise, fall, output}]: for each data pin, the greatest value over its races, rise and fall
    by the data pin's edge, indexed by its own slew and then the closing edge's. A setup adds the load of the output
    whose latch the pin feeds (output) as a third index; a hold is taken at the first load alone."""
    slews, loads = range(len(table["constraint_slews"])), range(len(table["constraint_loads"]))
    grid = {}
    for result in results:
        for race, kind, value in result["values"]:
            if kind == "hold" and result["k"] != 0:
                raise CharError(f"{cell.name}: a hold search at load index {result['k']}, where the hold is taken at the first load")
            at = (result["i"], result["j"], result["k"]) if kind == "setup" else (result["i"], result["j"])
            for pin, related, timing, edge in limits_of(cell.machine, race, kind):
                entry = grid.setdefault((pin, related, timing), {"rise": {}, "fall": {}})[edge]
                entry[at] = max(entry.get(at, value), value)
    found = []
    for (pin, related, timing), entry in grid.items():
        setup = timing.startswith("setup")
        points = list(itertools.product(slews, slews, loads) if setup else itertools.product(slews, slews))
        if any(at not in entry[edge] for edge in entry for at in points):
            raise CharError(f"{cell.name}: the {timing} of {pin} to {related} lacks a value at some pair of slews"
                            + " and load" * setup)
        if setup:
            parts = {edge: [[[values[i, j, k] for k in loads] for j in slews] for i in slews] for edge, values in entry.items()}
        else:
            parts = {edge: [[values[i, j] for j in slews] for i in slews] for edge, values in entry.items()}
        found.append({"pin": pin, "related": related, "kind": timing, **parts, "output": related_output(cell, pin) if setup else None})
    return sorted(found, key=lambda one: (cell.inputs.index(one["pin"]), KINDS.index(one["kind"].split("_")[0])))


# TABLES

def key(side):
    return tuple(sorted(side.items()))


def assemble(cell, corner, table, dc_result, points, constraints=None):
    vdd, machine = corner["vdd"], cell.machine
    size = (len(table["slews"]), len(table["loads"]))
    leak = leakage_of(cell, dc_result)
    grid = {}
    for result in points:
        for edge in result["edges"]:
            # The supply's energy less leakage and the load's C VDD^2 of each rising output, shared by the switching outputs.
            energy = (edge["supply_energy"] - leak(edge["after"]) * edge["window"]
                      - edge["rising"] * table["loads"][result["j"]] * vdd ** 2) / edge["switching"]
            side_key = "edge" if edge["side"] is None else key(edge["side"])
            entry = grid.setdefault((edge["output"], edge["pin"], side_key, edge["edge"]),
                                    {part: [[None] * size[1] for _ in range(size[0])] for part in ("delay", "transition", "energy")})
            for part, value in (("delay", edge["delay"]), ("transition", edge["transition"]), ("energy", energy)):
                old = entry[part][result["i"]][result["j"]]
                if old is not None and side_key != "edge":
                    raise CharError(f"{cell.name}: two edges for one table entry")
                # An enable's arc holds the greatest value over every state in which it switches the output.
                entry[part][result["i"]][result["j"]] = value if old is None else max(old, value)

    legal = [dict(zip(machine.inputs, state[0])) for state in machine.states]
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
                timing.append(arc(pin, sense, reduce(side, legal), parts[key(side)]))
            worst = {edge: {part: slowest([parts[side_key][edge][part] for side_key in parts])
                            for part in ("delay", "transition", "energy")} for edge in ("rise", "fall")}
            timing.append(arc(pin, senses.pop() if len(senses) == 1 else "non_unate", None, worst))
        for pin, kind in cell.edge_arcs.get(output, {}).items():
            parts = {}
            for edge in ("rise", "fall"):
                if (output, pin, "edge", edge) not in grid:
                    raise CharError(f"{cell.name}: no measured change makes a {edge} of {output} from {pin}")
                parts[edge] = grid[(output, pin, "edge", edge)]
            timing.append(arc(pin, "non_unate", None, parts, kind))
        transitions = [one[part] for one in timing for part in ("rise_transition", "fall_transition")]
        load, bound = output_limit(table["slews"], table["loads"], transitions, table["slews"][-1])
        pins[output] = {"timing": timing, "max_capacitance": load, "bound_by_slew": bound}

    capacitance = {}
    i, j = table["capacitance_point"]
    moves = next(result for result in points if (result["i"], result["j"]) == (i, j))["moves"]
    for pin in cell.inputs:
        # For each edge of the pin, the measured moves that make it, or every move that makes it where none is measured
        # (such as the closing edge of a latch's enable, which moves no output).
        charges = {}
        for edge in ("rise", "fall"):
            mine = [move for move in moves if move["pin_edges"].get(pin) == edge]
            charges[edge] = [abs(move["input_charge"][pin]) / vdd for move in [one for one in mine if one["measured"]] or mine]
        if not charges["rise"] or not charges["fall"]:
            raise CharError(f"{cell.name}: pin {pin} has no edge to take its capacitance from")
        capacitance[pin] = {edge: sum(values) / len(values) for edge, values in charges.items()}
    return {"pins": pins, "capacitance": capacitance, "leakage": dc_result["leakage"], "constraints": constraints or []}


def leakage_of(cell, dc_result):
    """The leakage of the state that an edge leaves, by its levels. A state held only by charge has no DC operating
    point and takes the mean of the held states with the same inputs; its leakage over a window is far below the
    energy of an edge."""
    if not cell.storage:
        found = {key(state): power for state, power in dc_result["leakage"]}
        return lambda levels: found[key(levels)]
    machine = cell.machine
    found = {state: power for state, power in dc_result["states"]}

    def leak(levels):
        state = (tuple(levels[pin] for pin in machine.inputs), tuple(levels[name] for name in machine.names))
        if state in found:
            return found[state]
        same = [power for other, power in found.items() if other[0] == state[0]] or list(found.values())
        return sum(same) / len(same)
    return leak


def arc(pin, sense, side, parts, kind="combinational"):
    when, sdf = condition(dict(side)) if side else (None, None)
    return {"pin": pin, "sense": sense, "kind": kind, "when": when, "sdf_cond": sdf,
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
              "max_step_ps", "options", "race_options", "capacitance_point", "constraint_slews_ns", "constraint_loads_pf",
              "bisection_steps", "bracket_ns", "bracket_ns_per_pf", "setup_push_out", "hold_glitch")
    if missing := [name for name in needed if name not in table]:
        raise CharError(f"{path}:{table_line(text, missing[0])}: [table] has no {missing[0]}")

    def refuse(name, reason):
        raise CharError(f"{path}:{table_line(text, name)}: {name} {reason}")

    for name in ("slews_ns", "loads_pf", "constraint_slews_ns", "constraint_loads_pf"):
        values = table[name]
        if (not isinstance(values, list) or not all(map(is_number, values)) or len(values) < 2
                or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0):
            refuse(name, "must rise from above zero, with two entries at least")
    for name in ("slew_lower", "slew_upper", "settle_ns", "settle_ns_per_pf", "start_ns", "step_ps", "max_step_ps",
                 "bracket_ns", "bracket_ns_per_pf", "setup_push_out", "hold_glitch"):
        if not is_number(table[name]):
            refuse(name, "must be a finite number")
    if not 0 < table["slew_lower"] < 1:
        refuse("slew_lower", "must lie between 0 and 1")
    if not table["slew_lower"] < table["slew_upper"] < 1:
        refuse("slew_upper", "must lie above slew_lower and below 1")
    for name in ("start_ns", "step_ps", "bracket_ns"):
        if table[name] <= 0:
            refuse(name, "must be above zero")
    if table["max_step_ps"] < table["step_ps"]:
        refuse("max_step_ps", "must not be below step_ps")
    for name in ("options", "race_options"):
        if not isinstance(table[name], str) or not re.fullmatch(r"[\w.=+\- ]*", table[name]):
            refuse(name, "must be ngspice options: words, numbers and =")
    if not 0 < table["setup_push_out"] < 1:
        refuse("setup_push_out", "must lie between 0 and 1")
    if not 0 < table["hold_glitch"] < 0.5:
        refuse("hold_glitch", "must lie between 0 and 0.5")
    steps = table["bisection_steps"]
    if not isinstance(steps, int) or isinstance(steps, bool) or not 1 <= steps <= 30:
        refuse("bisection_steps", "must be a whole count from 1 to 30")
    for name in ("settle_ns", "settle_ns_per_pf", "bracket_ns_per_pf"):
        if table[name] < 0:
            refuse(name, "must not be below zero")
    point = table["capacitance_point"]
    if (not isinstance(point, list) or len(point) != 2 or not all(isinstance(k, int) and not isinstance(k, bool) for k in point)
            or not 0 <= point[0] < len(table["slews_ns"]) or not 0 <= point[1] < len(table["loads_pf"])):
        refuse("capacitance_point", "must be a slew index and a load index of the table")
    table["slews"] = [value * 1e-9 for value in table["slews_ns"]]
    table["loads"] = [value * 1e-12 for value in table["loads_pf"]]
    table["constraint_slews"] = [value * 1e-9 for value in table["constraint_slews_ns"]]
    table["constraint_loads"] = [value * 1e-12 for value in table["constraint_loads_pf"]]
    table["ramp_per_slew"] = 1 / (table["slew_upper"] - table["slew_lower"])
    return config, table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty tables from ngspice runs on the extracted cells")
    parser.add_argument("--config", type=Path, default=Path("char/cells.toml"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/onrow.limits.toml"))
    parser.add_argument("--signoff", type=Path, default=Path("signoff/onrow.toml"), help="the [[cell]] entries with legal")
    parser.add_argument("--cells", type=Path, default=Path("cells"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--work", type=Path, default=Path("build/char"))
    parser.add_argument("--jobs", type=int, default=None, help="workers (default: nproc)")
    parser.add_argument("--corner", action="append", help="a corner's name (default: every corner)")
    parser.add_argument("--cell", action="append", help="a cell's name (default: every cell)")
    parser.add_argument("--one", nargs=3, metavar=("KIND", "I", "J"),
                        help="time the DC run and one table point (point, slew and load index) or one setup and hold "
                             "search (search, data and closing slew index) of each cell and corner, and write no Liberty")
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
        legal = legal_inputs(args.signoff)
        entries = {}
        for name in names:
            entry = config.get("cell", {}).get(name) or fail(f"{args.config}: no cell {name}")
            if "legal" in entry:
                raise CharError(f"{args.config}: cell {name} sets legal, which is read from {args.signoff} alone")
            entries[name] = {**entry, **({"legal": legal[name]} if name in legal else {})}
        cells = [Cell(name, entries[name], folders) for name in names]
        for cell in cells:
            if not cell.physical and cell.static is not None:
                machine = cell.machine
                left = [change for change in machine.changes if machine.shown(change[0]) != machine.shown(change[2])
                        and not (cell.held(change[0]) and cell.held(change[2]))]
                print(f"char: {cell.name}: {len(left)} changes that switch an output start or end in a state that its static "
                      f"({cell.static.text}) leaves to charge alone, and are not measured", flush=True)
        pool = Pool(args.work, args.jobs or nproc())
        print(f"char: {len(cells)} cells, {len(corners)} corners, {len(table['slews'])} x {len(table['loads'])} tables, {pool.count} workers", flush=True)

        logic = [(cell, corner) for corner in corners for cell in cells if not cell.physical]
        if args.one:
            return one(args.one, logic, table, pool)
        dc_results = dict(zip(((cell.name, corner["name"]) for cell, corner in logic), pool.map(dc, logic)))
        jobs = [(cell, corner, table, dc_results[cell.name, corner["name"]]["saved"], i, j)
                for cell, corner in logic for i in range(len(table["slews"])) for j in range(len(table["loads"]))]
        count = len(table["constraint_slews"])
        # The searches are the longest jobs, so they start first, the heaviest loads first of all.
        searches = [(cell, corner, table, i, j, k) for k in reversed(range(len(table["constraint_loads"])))
                    for cell, corner in logic if cell.storage for i in range(count) for j in range(count)]
        done = pool.map(run, [(constraint, job) for job in searches] + [(point, job) for job in jobs])
        found, results = done[:len(searches)], done[len(searches):]

        args.out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            data = {}
            for cell in cells:
                if cell.physical:
                    continue
                mine = [result for job, result in zip(jobs, results) if job[0] is cell and job[1] is corner]
                searched = [result for job, result in zip(searches, found) if job[0] is cell and job[1] is corner]
                limits = constraint_tables(cell, table, searched) if cell.storage else []
                data[cell.name] = assemble(cell, corner, table, dc_results[cell.name, corner["name"]], mine, limits)
                report = args.work / corner["name"] / f"{cell.name}.json"
                report.parent.mkdir(parents=True, exist_ok=True)
                report.write_text(json.dumps({"corner": corner, "slews": table["slews"], "loads": table["loads"],
                                              "points": mine, "searches": searched, "cell": data[cell.name]},
                                             indent=1, default=list))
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


def one(wanted, logic, table, pool):
    """Times the DC run and one table point or one search of each cell and corner, one after another on one worker."""
    kind, i, j = wanted
    sizes = {"point": (len(table["slews"]), len(table["loads"])), "search": (len(table["constraint_slews"]),) * 2}
    if kind not in sizes or not i.isdigit() or not j.isdigit() or int(i) >= sizes[kind][0] or int(j) >= sizes[kind][1]:
        raise CharError(f"--one takes point or search and two indices of its table, not {' '.join(wanted)}")
    i, j = int(i), int(j)
    folder, core = pool.work / "worker0", pool.cores[0]
    for cell, corner in logic:
        start = time.monotonic()
        found = dc((cell, corner), folder, core)
        middle = time.monotonic()
        if kind == "point":
            result = point((cell, corner, table, found["saved"], i, j), folder, core)
            what = f"table point (slew {table['slews'][i] * 1e9:g} ns, load {table['loads'][j] * 1e12:g} pF), {len(result['edges'])} edges"
            print(f"char: {cell.name} at {corner['name']}: DC {middle - start:.1f} s, {what} {time.monotonic() - middle:.1f} s",
                  flush=True)
        elif cell.storage:
            print(f"char: {cell.name} at {corner['name']}: DC {middle - start:.1f} s", flush=True)
            for k, load in enumerate(table["constraint_loads"]):
                middle = time.monotonic()
                result = constraint((cell, corner, table, i, j, k), folder, core)
                greatest = {check: max(value for _, race_kind, value in result["values"] if race_kind == check)
                            for check in KINDS if k == 0 or check == "setup"}
                print(f"char: {cell.name} at {corner['name']}: {'setup and hold' if k == 0 else 'setup'} search (data slew "
                      f"{table['constraint_slews'][i] * 1e9:g} ns, closing slew {table['constraint_slews'][j] * 1e9:g} ns, "
                      f"load {load * 1e12:g} pF), {len(result['values'])} races {time.monotonic() - middle:.1f} s, "
                      + ", ".join(f"greatest {check} {value * 1e9:.4g} ns" for check, value in greatest.items()), flush=True)
    return 0


def run(pair, folder, core):
    function, job = pair
    return function(job, folder, core)


def legal_inputs(path):
    """{cell: legal} of the [[cell]] entries of a signoff configuration, so that both judge the same inputs."""
    found = {}
    for entry in tomllib.loads(read(path)).get("cell", []):
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise CharError(f"{path}: a [[cell]] has no name")
        if "legal" in entry:
            if not isinstance(entry["legal"], str):
                raise CharError(f"{path}: legal of {entry['name']} is not a string")
            found[entry["name"]] = entry["legal"]
    return found


if __name__ == "__main__":
    sys.exit(main())
