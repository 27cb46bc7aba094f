import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "char"))
import liberty  # noqa: E402
import spice  # noqa: E402
from logic import CharError  # noqa: E402

CELL = "hvstahl"
OUTPUTS = {"D0": "Q0", "D1": "Q1"}  # the output of each data pin's latch
SLEW = 0.4e-9  # data and CK, between the slew thresholds
LOAD = 0.04e-12
SMALL_LOAD = 0.001e-12
START = 1e-9  # first edge, after the operating point
SETTLE = 50e-9  # from CK to the figure
STEP, MAX_STEP = 10e-12, 100e-12
OPTIONS = "method=gear reltol=1e-3 trtol=0.15"  # as the characteriser's setup races
LOAD_VARIABLE = "related_out_total_output_net_capacitance"
TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
BROKEN = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|singular matrix|iteration limit|simulation\(s\) aborted|"
                    r"interrupted due to error|could not find|unable to open|no such command|is not a valid .* line|"
                    r"^undefined parameter|^too (few|many) parameters", re.I | re.M)


class BenchError(Exception):
    pass


@dataclass
class Latch:
    """What the bench takes from the corner's Liberty, in seconds and farads."""

    library: object
    cell: object
    time_unit: float
    capacitance_unit: float
    ramp_share: float  # of the rail, between the slew thresholds
    max_capacitance: dict  # by output


@dataclass
class Case:
    name: str
    enable: bool  # shift mode
    start: dict  # level of each data pin
    end: dict
    loads: dict  # by output, in farads
    setups: dict  # by data pin that moves, in seconds
    about: str


def fail(message):
    raise BenchError(message)


# CONFIGURATION

def expand(text, variables, where, depth=0):
    def replace(match):
        name = match[1] or match[2]
        if name not in variables:
            fail(f"{where}: {match[0]} is not in [vars]")
        if depth > 10:
            fail(f"{where}: [vars] refer to each other in a loop")
        return expand(str(variables[name]), variables, where, depth + 1)

    return re.sub(r"\$\{(\w+)\}|\$(\w+)", replace, text)


def read_configuration(path, seen=None):
    """The corners, in order, and [vars] of a configuration and the files it includes, the included first."""
    seen = [] if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        return [], {}
    seen.append(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        fail(f"{path}: cannot read the configuration ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: not TOML ({error})")
    included = data.get("include", [])
    corners, variables = [], {}
    for other in [included] if isinstance(included, str) else included:
        more_corners, more_variables = read_configuration(expand(other, data.get("vars", {}), path), seen)
        corners += more_corners
        variables |= more_variables
    variables |= data.get("vars", {})
    corners += [(entry, path) for entry in data.get("corner", [])]
    return corners, variables


def corner_liberty(config, name):
    """The Liberty of the named corner and the corner's position among the configuration's corners."""
    entries, variables = read_configuration(config)
    names = list(dict.fromkeys(str(entry.get("name")) for entry, _ in entries))
    if name not in names:
        fail(f"{config}: no corner {name} (corners {', '.join(names) or 'none'})")
    paths = []
    for entry, source in entries:
        if str(entry.get("name")) == name:
            lib = entry.get("lib", [])
            paths += [expand(str(one), variables, f"{source}: corner {name}") for one in ([lib] if isinstance(lib, str) else lib)]
    if len(paths) != 1:
        fail(f"{config}: corner {name} names {len(paths)} Liberty files, and the bench takes exactly one")
    return Path(paths[0]), names.index(name)


# LIBERTY

def unit(text, units, what, where):
    match = re.fullmatch(rf"\s*({spice.NUMBER})\s*([A-Za-z]+)\s*", text)
    if not match or match[2].lower() not in units:
        fail(f"{where}: cannot read the {what} {text!r}")
    return float(match[1]) * units[match[2].lower()]


def number(group, name):
    text = group.value(name)
    if text is None:
        fail(f"{group.where()}: {group.title()} has no {name}")
    return liberty.number(text, group.where()).value


def read_latch(path, vdd=None, temperature=None):
    """The cell's group and units, slew thresholds and max_capacitance from a Liberty file."""
    try:
        library = liberty.read(path)
        cell = liberty.cell(library, CELL)
        where = library.where()
        time_unit = unit(library.value("time_unit", ""), TIME_UNITS, "time_unit", where)
        load_unit = library.attribute("capacitive_load_unit")
        if load_unit is None or not load_unit.complex or len(load_unit.value) != 2:
            fail(f"{where}: no capacitive_load_unit (number, unit)")
        capacitance_unit = unit("".join(load_unit.value), CAPACITANCE_UNITS, "capacitive_load_unit", where)
        lower, upper = number(library, "slew_lower_threshold_pct_rise"), number(library, "slew_upper_threshold_pct_rise")
        # CK and CKB are one ramp each way, so falling edges must share the rising thresholds.
        for edge, value in (("lower", lower), ("upper", upper)):
            fall = library.value(f"slew_{edge}_threshold_pct_fall")
            if fall is not None and liberty.number(fall, where).value != value:
                fail(f"{where}: slew_{edge}_threshold_pct_fall differs from the rise threshold")
        if not 0 <= lower < upper <= 100:
            fail(f"{where}: slew thresholds {lower:g} and {upper:g} are not a range within 0 to 100 %")
        for name, given in (("nom_voltage", vdd), ("nom_temperature", temperature)):
            if given is not None and library.value(name) is not None and abs(number(library, name) - given) > 1e-3:
                fail(f"{where}: {name} is {library.value(name)}, not {given:g} of this corner")
        pins = dict(liberty.pins(cell))
        max_capacitance = {}
        for output in OUTPUTS.values():
            if output not in pins:
                fail(f"{cell.where()}: {CELL} has no pin {output}")
            max_capacitance[output] = number(pins[output], "max_capacitance") * capacitance_unit
        return Latch(library, cell, time_unit, capacitance_unit, (upper - lower) / 100, max_capacitance)
    except liberty.LibertyError as error:
        fail(str(error))


def setup_group(latch, pin):
    pins = dict(liberty.pins(latch.cell))
    if pin not in pins:
        fail(f"{latch.cell.where()}: {CELL} has no pin {pin}")
    found = [timing for timing in liberty.timings(pins[pin]) if timing.value("timing_type") == "setup_rising"
             and timing.value("related_pin", "").split() == ["CK"]]
    if len(found) != 1:
        fail(f"{pins[pin].where()}: {len(found)} setup_rising groups of {pin} against CK, not one")
    return found[0]


def bracket(index, x, variable, where):
    """(position, weight) of the entries of an index that x lies between."""
    values = [entry.value for entry in index]
    tolerance = 1e-9 * max(abs(values[0]), abs(values[-1]), 1e-30)
    if not values[0] - tolerance <= x <= values[-1] + tolerance:
        fail(f"{where}: {variable} {x:.6g} lies outside its index, {values[0]:g} to {values[-1]:g}")
    if len(values) == 1:
        return [(0, 1.0)]
    x = min(max(x, values[0]), values[-1])
    i = max(k for k in range(len(values) - 1) if values[k] <= x)
    weight = (x - values[i]) / (values[i + 1] - values[i])
    return [(i, 1 - weight), (i + 1, weight)]


def lookup(table, point):
    """Multilinear interpolation of a table at point, {variable: value in the Liberty's units}."""
    where = f"{table.path}:{table.line}"
    axes = [table.index_1, table.index_2, table.index_3][:len(table.variables)]
    brackets = []
    for variable, index in zip(table.variables, axes):
        if variable not in point:
            fail(f"{where}: the bench has no value for the variable {variable}")
        brackets.append(bracket(index, point[variable], variable, where))
    total = 0.0
    for vertex in itertools.product(*brackets):
        position = [i for i, _ in vertex]
        weight = math.prod(w for _, w in vertex)
        if len(position) < 2:
            position = (position + [0, 0])[:2]
        total += weight * table.entry(*position).value
    return total


def setup(latch, pin, rising, loads):
    """The setup of a data pin's edge at the bench's slews and these loads by output, in seconds."""
    timing = setup_group(latch, pin)
    kind = "rise_constraint" if rising else "fall_constraint"
    try:
        table = liberty.table_of(latch.library, timing, kind)
    except liberty.LibertyError as error:
        fail(str(error))
    if table is None:
        fail(f"{timing.where()}: the setup_rising group of {pin} has no {kind}")
    slew = SLEW / latch.time_unit
    point = {"constrained_pin_transition": slew, "related_pin_transition": slew}
    if LOAD_VARIABLE in table.variables:
        output = timing.value("related_output_pin")
        if output is None:
            fail(f"{timing.where()}: {kind} of {pin} takes {LOAD_VARIABLE}, but the group names no related_output_pin")
        if output not in loads:
            fail(f"{timing.where()}: related_output_pin {output} is not an output of {CELL}")
        point[LOAD_VARIABLE] = loads[output] / latch.capacitance_unit
    return lookup(table, point) * latch.time_unit


def function_setup(latch, rising, loads):
    """The greater of D0's and D1's setup, since one source drives both, and the pin that sets it."""
    return max((setup(latch, pin, rising, loads), pin) for pin in OUTPUTS)


# CASES

def cases(latch):
    high = latch.max_capacitance
    function_loads = [
        ("c40f", {"Q0": LOAD, "Q1": LOAD}, "0.04 pF on both outputs"),
        ("cmax", dict(high), "each output at its own max_capacitance"),
        ("q0max", {"Q0": high["Q0"], "Q1": SMALL_LOAD}, "Q0 at its max_capacitance and 0.001 pF on Q1"),
        ("q1max", {"Q0": SMALL_LOAD, "Q1": high["Q1"]}, "Q1 at its max_capacitance and 0.001 pF on Q0"),
    ]
    found = []
    for label, loads, words in function_loads:
        for rising in (True, False):
            edge = "rise" if rising else "fall"
            value, _ = function_setup(latch, rising, loads)
            levels = {pin: int(not rising) for pin in OUTPUTS}
            found.append(Case(f"function_{edge}_{label}", False, levels, {pin: int(rising) for pin in OUTPUTS}, loads,
                              {"D0": value, "D1": value}, f"function mode, D0 = D1 {edge}, {words}"))

    # shift mode: one pin while the other stands, then both the opposite way, each at its own setup
    for label, loads, words in function_loads[:2]:
        for pin, other in (("D0", "D1"), ("D1", "D0")):
            for rising in (True, False):
                edge = "rise" if rising else "fall"
                start, end = {pin: int(not rising), other: int(not rising)}, {pin: int(rising), other: int(not rising)}
                found.append(Case(f"shift_{pin.lower()}{edge}_{label}", True, start, end, loads,
                                  {pin: setup(latch, pin, rising, loads)}, f"shift mode, {pin} {edge} with {other} at {int(not rising)}, {words}"))
        for rising in (True, False):
            start, end = {"D0": int(not rising), "D1": int(rising)}, {"D0": int(rising), "D1": int(not rising)}
            setups = {pin: setup(latch, pin, end[pin] == 1, loads) for pin in OUTPUTS}
            found.append(Case(f"shift_opposite_d0{'rise' if rising else 'fall'}_{label}", True, start, end, loads, setups,
                              f"shift mode, D0 {'rise' if rising else 'fall'} and D1 {'fall' if rising else 'rise'}, {words}"))
    return found


# DECK

def deck(chosen, vdd, ramp, header, netlist):
    """The deck of every case, and the time of CK's 50 % crossing."""
    clock = START + ramp / 2 + max([0.0, *(value for case in chosen for value in case.setups.values())])
    figure_at = clock + SETTLE
    lines = ["* hvstahl setup at the Liberty's value with loaded outputs", f'.include "{header}"', f'.include "{netlist}"',
             f".option {OPTIONS}", ""]

    def ramp_source(name, node, middle, rising):
        old, new = (0, vdd) if rising else (vdd, 0)
        return f"{name} {node} 0 pwl(0 {old:g} {middle - ramp / 2:.6e} {old:g} {middle + ramp / 2:.6e} {new:g})"

    def data_source(name, node, case, pin):
        if pin not in case.setups:
            return f"{name} {node} 0 {case.start[pin] * vdd:g}"
        return ramp_source(name, node, clock - case.setups[pin], case.end[pin] == 1)

    for case in chosen:
        n = case.name
        lines.append(f"* {case.about}")
        lines.append(f"vvdd_{n} vdd_{n} 0 {vdd:g}")
        lines.append(f"ven_{n} en_{n} 0 {vdd if case.enable else 0:g}")
        lines.append(f"venb_{n} enb_{n} 0 {0 if case.enable else vdd:g}")
        lines.append(ramp_source(f"vck_{n}", f"ck_{n}", clock, True))
        lines.append(ramp_source(f"vckb_{n}", f"ckb_{n}", clock, False))
        if case.enable:
            data = {pin: f"{pin.lower()}_{n}" for pin in OUTPUTS}
            for pin in OUTPUTS:
                lines.append(data_source(f"v{pin.lower()}_{n}", data[pin], case, pin))
        else:
            data = {pin: f"d_{n}" for pin in OUTPUTS}
            lines.append(data_source(f"vd_{n}", f"d_{n}", case, "D0"))
        lines.append(f"x{n} {data['D0']} {data['D1']} ck_{n} ckb_{n} en_{n} enb_{n} q0_{n} q1_{n} vdd_{n} 0 {CELL}")
        for output in OUTPUTS.values():
            lines.append(f"c{output.lower()}_{n} {output.lower()}_{n} 0 {case.loads[output]:.6e}")
        for prefix, at, levels in (("old_", START / 2, case.start), ("", figure_at, case.end)):
            errors = []
            for pin, output in OUTPUTS.items():
                errors.append(f"abs(v({output.lower()}_{n})-{levels[pin] * vdd:g})")
            lines.append(f".meas tran {prefix}{n} find par('max({errors[0]},{errors[1]})') at={at:.6e}")
        lines.append("")
    lines += [f".tran {STEP:.3e} {figure_at + 1e-9:.6e} 0 {MAX_STEP:.3e}", ".end"]
    return "\n".join(lines) + "\n", clock


# RUN

def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; signoff runs this bench")
    return value


def measures(log, names, where):
    try:
        return spice.measures(log, names, where)
    except CharError as error:
        fail(str(error))


def simulate(text, folder, core):
    path = folder / "setup_load.sp"
    path.write_text(text)
    log_path = folder / "setup_load.log"
    command = ["taskset", "-c", str(core), "ngspice", "-b", path.name]
    began = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except FileNotFoundError as error:
        fail(f"cannot start {error.filename}")
    seconds = time.monotonic() - began
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if broken := BROKEN.search(log):
        line = log[log.rfind("\n", 0, broken.start()) + 1:].split("\n")[0]
        fail(f"ngspice reports '{line.strip()}'; see {log_path}")
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}; see {log_path}")
    return log, seconds, log_path


def main(argv=None):
    parser = argparse.ArgumentParser(description="hvstahl at the Liberty's setup with loaded outputs")
    parser.add_argument("config", nargs="?", default="signoff/onrow.toml")
    arguments = parser.parse_args(argv)
    try:
        # corner and Liberty
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP"))
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        environment("SPICE_USERINIT_DIR")
        path, position = corner_liberty(arguments.config, corner)
        latch = read_latch(path, vdd, temperature)
        cores = sorted(os.sched_getaffinity(0))
        core = cores[position % len(cores)]

        # cases
        chosen = cases(latch)
        ramp = SLEW / latch.ramp_share
        text, clock = deck(chosen, vdd, ramp, header, netlist)
        print(f"{corner}: {path}, CK at {clock * 1e9:.4g} ns, figures {SETTLE * 1e9:g} ns later, ramps of {ramp * 1e9:.4g} ns",
              file=sys.stderr)
        for case in chosen:
            setups = ", ".join(f"{pin} {'rise' if case.end[pin] else 'fall'} {value * 1e9:.4f} ns" for pin, value in case.setups.items())
            loads = ", ".join(f"{output} {value * 1e12:.5g} pF" for output, value in case.loads.items())
            print(f"{case.name}: setup {setups}; loads {loads}", file=sys.stderr)

        # simulation
        log, seconds, log_path = simulate(text, folder, core)
        print(f"ngspice ran {seconds:.1f} s on core {core}", file=sys.stderr)
        names = [prefix + case.name for case in chosen for prefix in ("old_", "")]
        values = measures(log, names, log_path)
        # Every case must start from the old level, or its figure says nothing of the race.
        for case in chosen:
            if values["old_" + case.name] > 0.1 * vdd:
                fail(f"{case.name} does not start from the old value: an output is {values['old_' + case.name]:.3g} V off it")
        if "Transient op finished" in log:
            print("note: the operating point converged only by the transient fallback", file=sys.stderr)
    except BenchError as error:
        print(f"setup_load: {error}", file=sys.stderr)
        return 1
    for case in chosen:
        print(f"{case.name} = {values[case.name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
