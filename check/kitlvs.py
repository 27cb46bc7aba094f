import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

try:
    import klayout.db as db
except ImportError:
    db = None

RUNNER = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
LVS_TIMEOUT = 1800  # seconds, only a guard against a hung run
MATCH_TEXT = "Congratulations! Netlists match."
MISMATCH_TEXT = "ERROR : Netlists don't match"
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt])?", re.IGNORECASE)
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class CheckError(Exception):
    pass


class Element(NamedTuple):
    name: str
    nets: list
    model: str
    params: dict  # lower-case keys, SI values


class Circuit(NamedTuple):
    ports: list
    elements: list  # line number and element


# KIT RUN

def runner_path():
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise CheckError("PDK_ROOT is not set")
    runner = Path(root) / RUNNER
    if not runner.is_file():
        raise CheckError(f"no LVS runner at $PDK_ROOT/{RUNNER}")
    return runner


def run_guarded(command, folder, transcript, timeout, what):
    """Run command in folder with its output in transcript and return its exit code. The run has
    its own process group, so that a hung klayout below a kit's runner dies with it."""
    with open(transcript, "w") as out:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            return process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise CheckError(f"{what} did not finish within {timeout} s, see {transcript}")


def open_cross_reference(path, cell):
    """The LVS database of path, its cross-reference and the cell's layout circuit."""
    if db is None:
        raise CheckError("the klayout module is missing, run with $PYTHON_EXE")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    xref = lvs.xref()
    if xref is None or lvs.netlist() is None or lvs.reference is None:
        raise CheckError(f"{path} holds no cross-reference")
    circuit = lvs.netlist().circuit_by_name(cell)
    if circuit is None:
        raise CheckError(f"{path} holds no layout circuit {cell}")
    return lvs, xref, circuit


def run(gds, cdl, top, work, mode, required):
    """Run the kit's LVS deck and return the paths of its extracted netlist, log and cross-reference.
    Each output named in required must have been written."""
    runner = runner_path()
    if shutil.which("klayout") is None:
        raise CheckError("klayout is not on PATH")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    work.mkdir(parents=True, exist_ok=True)

    # the runner names its outputs after the layout file up to the first dot
    base = gds.name.split(".")[0]
    outputs = {
        "netlist": work / f"{base}_extracted.cir",
        "log": work / f"{base}.log",
        "cross-reference": work / f"{base}.lvsdb",
    }
    stale = list(outputs.values()) + list(work.glob("lvs_run_*.log"))
    for path in stale:
        if path.exists():
            path.unlink()

    command = [
        python, str(runner),
        f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
        f"--run_dir={work}", f"--run_mode={mode}",
    ]
    transcript = work / "run_lvs.out"
    code = run_guarded(command, work, transcript, LVS_TIMEOUT, "run_lvs.py")
    if code != 0:
        raise CheckError(f"run_lvs.py exited with code {code}, see {transcript}")
    for kind in required:
        if not outputs[kind].is_file():
            raise CheckError(f"run_lvs.py wrote no {outputs[kind].name}, see {transcript}")
    return outputs


def netlists_match(log_text):
    if MISMATCH_TEXT in log_text:
        return False
    if MATCH_TEXT in log_text:
        return True
    raise CheckError("LVS log holds no comparison result")


# NETLIST TEXT

def value(text):
    """A SPICE number in SI units, or None when text is not one."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    suffix = match[2].lower() if match[2] else None
    return float(match[1]) * SCALE[suffix]


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"line {number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_element(number, line):
    """Name, nets, model and parameters (lower-case keys, SI values) of an element line."""
    tokens = line.split()
    count = 0
    while count < len(tokens) and "=" in tokens[len(tokens) - 1 - count]:
        count += 1
    head = tokens[:len(tokens) - count]
    if len(head) < 3:
        raise CheckError(f"line {number}: element without nets or model: {line}")
    if not re.match(r"[A-Za-z]", head[0]):
        raise CheckError(f"line {number}: unknown element: {line}")
    params = {}
    for token in tokens[len(head):]:
        key, _, text = token.partition("=")
        parsed = value(text)
        if not key or parsed is None:
            raise CheckError(f"line {number}: bad parameter {token}")
        params[key.lower()] = parsed
    return head[0], [unescape(net) for net in head[1:-1]], head[-1], params


def read_circuit(text, cell):
    """The ports and element lines of circuit cell, or None when the netlist holds no such circuit.
    Every circuit of the netlist is parsed, so that a garbled line anywhere is an error."""
    if not text.strip():
        raise CheckError("netlist is empty")
    circuits = {}
    current = None
    for number, line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CheckError(f"line {number}: .SUBCKT inside circuit {current}")
            if len(tokens) < 2:
                raise CheckError(f"line {number}: .SUBCKT without a name")
            current = tokens[1].lower()
            if current in circuits:
                raise CheckError(f"line {number}: circuit {tokens[1]} defined twice")
            circuits[current] = Circuit([unescape(port) for port in tokens[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"line {number}: .ENDS outside a circuit")
            if len(tokens) > 1 and tokens[1].lower() != current:
                raise CheckError(f"line {number}: .ENDS {tokens[1]} closes circuit {current}")
            current = None
        elif keyword in (".global", ".end"):
            continue
        elif keyword.startswith("."):
            raise CheckError(f"line {number}: unknown statement {tokens[0]}")
        else:
            if current is None:
                raise CheckError(f"line {number}: element outside a circuit: {line}")
            circuits[current].elements.append((number, Element(*parse_element(number, line))))
    if current is not None:
        raise CheckError(f"circuit {current} has no .ENDS")
    return circuits.get(cell.lower())
