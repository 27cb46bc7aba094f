#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent / "place_rows.tcl"
TECH_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
TIMEOUT = 600  # seconds, only a guard against a hung run
CLOSING = "place_rows: placement legal"
REPORT = ("rows", "instances", "widest cell", "largest hvtap distance in a row", "rows holding",
          "free row length")
ERROR = re.compile(r"^(\[ERROR |Error:|ERROR:)")
UNPLACED = re.compile(r"^\[INFO DPL-0035\]\s+(\S+)")


class CheckError(Exception):
    pass


def tech_lef(path):
    if path is not None:
        return path
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root:
        raise CheckError("PDK_ROOT is not set and no --tech-lef given")
    return Path(root) / TECH_LEF


def place(tech, lefs, verilog, top, rows, work, utilisation=None, sites=None):
    """Run the placement and return its report lines, without their prefix."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise CheckError("openroad is not on PATH")
    for path in [tech, *lefs, verilog]:
        if not path.is_file():
            raise CheckError(f"no file {path}")
    work.mkdir(parents=True, exist_ok=True)
    log = work / "place_rows.log"
    environment = dict(
        os.environ,
        PLACE_ROWS_TECH_LEF=str(tech.resolve()),
        PLACE_ROWS_LEFS=" ".join("{" + str(path.resolve()) + "}" for path in lefs),
        PLACE_ROWS_VERILOG=str(verilog.resolve()),
        PLACE_ROWS_TOP=top,
        PLACE_ROWS_ROWS=str(rows),
        PLACE_ROWS_DEF=str((work / f"{top}.def").resolve()),
    )
    environment.pop("PLACE_ROWS_UTILISATION", None)
    environment.pop("PLACE_ROWS_SITES", None)
    if utilisation is not None:
        environment["PLACE_ROWS_UTILISATION"] = str(utilisation)
    if sites is not None:
        environment["PLACE_ROWS_SITES"] = str(sites)

    command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)]
    try:
        result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"openroad ran past {TIMEOUT} s")
    log.write_text(result.stdout + result.stderr)

    lines = result.stdout.splitlines()
    errors = [line.strip() for line in lines + result.stderr.splitlines() if ERROR.match(line.strip())]
    unplaced = [match.group(1) for match in map(UNPLACED.match, lines) if match]
    if unplaced:
        errors.append("not placed: " + " ".join(unplaced))
    if errors:
        raise CheckError("; ".join(errors))
    if result.returncode != 0:
        raise CheckError(f"openroad exited with {result.returncode}, log {log}")
    ending = [line.strip() for line in lines if line.strip()]
    if not ending or ending[-1] != CLOSING:
        raise CheckError(f"openroad did not end with '{CLOSING}', log {log}")
    report = [line[len("place_rows "):] for line in lines if line.startswith("place_rows ")]
    for key in REPORT:
        if not any(line.startswith(key) for line in report):
            raise CheckError(f"no '{key}' line in the report, log {log}")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place a netlist in rows ended by hvtap with no tap column.")
    parser.add_argument("--tech-lef", type=Path, help="the kit's technology LEF, from PDK_ROOT by default")
    parser.add_argument("--lef", required=True, type=Path, nargs="+", help="site and cell LEFs")
    parser.add_argument("--verilog", required=True, type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--rows", required=True, type=int)
    width = parser.add_mutually_exclusive_group(required=True)
    width.add_argument("--utilisation", type=float, help="netlist cells over core area")
    width.add_argument("--sites", type=int, help="row length in sites")
    parser.add_argument("--work", required=True, type=Path)
    args = parser.parse_args(argv)

    try:
        report = place(tech_lef(args.tech_lef), args.lef, args.verilog, args.top, args.rows, args.work,
                       args.utilisation, args.sites)
    except CheckError as error:
        print(f"place_rows FAIL: {error}")
        return 1
    for line in report:
        print(line)
    print("place_rows PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
