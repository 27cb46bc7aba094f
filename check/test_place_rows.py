import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "check" / "place_rows.py"
CASES = ROOT / "tests" / "cases" / "placement"
BUILD = Path(os.environ.get("ONROW_BUILD") or ROOT / "build")
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
SITE_WIDTH = 0.48
PROBE = "hvstahlsdff_probe"
CELLS = ("onrow_hv33", "hvinv_1", "hvxor2", "hvstahl", "hvtap", "hvfill_1")
LEFS = [BUILD / "lef" / f"{name}.lef" for name in CELLS] + [BUILD / "probe" / "lef" / f"{PROBE}.lef"]

# stands in for openroad, printing FAKE_TEXT and exiting with FAKE_CODE
FAKE_OPENROAD = """\
#!/bin/sh
printf '%b' "$FAKE_TEXT"
exit "$FAKE_CODE"
"""
REPORT = (
    "place_rows rows: 3 of 147.36 um on onrow_hv33, R0 MX R0\\n"
    "place_rows instances: 40, 34 logic, 6 hvtap, 0 hvfill_1\\n"
    "place_rows widest cell: hvstahlsdff_probe 89.28 um\\n"
    "place_rows largest hvtap distance in a row: 145.92 um, centre to centre\\n"
    "place_rows rows holding hvstahlsdff_probe: 2, other cells in them: 7 and 9\\n"
    "place_rows free row length: 45.12 um, a row of 1 hvstahlsdff_probe alone would leave 55.20 um\\n"
)
CLOSING = "place_rows: placement legal\\n"


def sites(*cells):
    total = 0
    for cell in cells:
        lef = next(path for path in LEFS if path.stem == cell)
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY", lef.read_text(), re.MULTILINE)
        total += round(float(size.group(1)) / SITE_WIDTH)
    return total


def run_check(work, top="placement_rows", rows=3, width=("--utilisation", "0.88"), lefs=LEFS,
              verilog=None, environment=None, extra=()):
    command = [PYTHON, str(CHECK), "--lef", *map(str, lefs),
               "--verilog", str(verilog or CASES / f"{top}.v"), "--top", top, "--rows", str(rows),
               *width, "--work", str(work), *extra]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=900)
    return result.returncode, result.stdout + result.stderr


def number(pattern, out):
    match = re.search(pattern, out, re.MULTILINE)
    assert match, out
    return [float(value) for value in match.groups()]


# PLACEMENT

def test_real_run_passes(tmp_path):
    code, out = run_check(tmp_path)
    assert code == 0, out
    assert out.strip().endswith("place_rows PASS")
    assert f"widest cell: {PROBE}" in out
    row_length, = number(r"^rows: 3 of ([\d.]+) um on onrow_hv33, R0 MX R0$", out)
    assert ", 6 hvtap," in out
    distance, = number(r"largest hvtap distance in a row: ([\d.]+) um", out)
    assert distance == pytest.approx(row_length - sites("hvtap") * SITE_WIDTH)
    first, second = number(rf"rows holding {PROBE}: 2, other cells in them: (\d+) and (\d+)", out)
    assert first > 0 and second > 0
    free, alone = number(rf"free row length: ([\d.]+) um, a row of 1 {PROBE} alone would leave ([\d.]+)", out)
    assert free < alone


def test_rows_one_site_short_fail_in_detailed_placement(tmp_path):
    code, out = run_check(tmp_path, rows=6, width=("--sites", str(sites(PROBE, "hvtap", "hvtap") - 1)))
    assert code != 0
    assert "[ERROR DPL-0036] Detailed placement failed." in out
    unplaced = re.search(r"not placed: (.*)", out)
    assert unplaced and sorted(unplaced.group(1).split()) == ["register_diff", "register_word"], out


def test_rows_just_wide_enough_leave_the_probes_alone(tmp_path):
    code, out = run_check(tmp_path, rows=6, width=("--sites", str(sites(PROBE, "hvtap", "hvtap"))))
    assert code != 0
    assert f"holds {PROBE} and no other cell" in out
    assert "DPL" not in out


@pytest.mark.parametrize("top", ["probe_first", "probe_last"])
def test_widest_cell_in_either_order(tmp_path, top):
    width = sites(PROBE, "hvinv_1", "hvtap", "hvtap") + 3
    code, out = run_check(tmp_path, top=top, rows=1, width=("--sites", str(width)))
    assert code == 0, out
    assert f"widest cell: {PROBE} " in out
    assert f"rows holding {PROBE}: 1, other cells in them: 1" in out


def test_tap_in_the_netlist_makes_a_column_and_fails(tmp_path):
    width = sites(PROBE, "hvinv_1", "hvtap", "hvtap", "hvtap") + 3
    code, out = run_check(tmp_path, top="tap_inside", rows=1, width=("--sites", str(width)))
    assert code != 0
    assert "row ROW_0 has 3 hvtap, not one at each end and none between" in out


# INPUTS

def test_missing_lef_fails(tmp_path):
    lefs = [tmp_path / "absent.lef" if path.stem == "hvtap" else path for path in LEFS]
    code, out = run_check(tmp_path / "work", lefs=lefs)
    assert code != 0
    assert f"place_rows FAIL: no file {tmp_path / 'absent.lef'}" in out


def test_garbled_lef_fails(tmp_path):
    garbled = tmp_path / "hvinv_1.lef"
    garbled.write_text("VERSION 5.8 ;\nMACRO hvinv_1\n    CLASS CORE ;\n    SIZE 1.44 BY\n")
    lefs = [garbled if path.stem == "hvinv_1" else path for path in LEFS]
    code, out = run_check(tmp_path / "work", lefs=lefs)
    assert code != 0
    assert "place_rows FAIL: [ERROR ODB-" in out


def test_garbled_verilog_fails(tmp_path):
    garbled = tmp_path / "placement_rows.v"
    garbled.write_text("module placement_rows (a);\n  input a\n  hvinv_1 x (.A(a) .Y());\n")
    code, out = run_check(tmp_path / "work", verilog=garbled)
    assert code != 0
    assert "place_rows FAIL: [ERROR STA-" in out


# OPENROAD RUNS

@pytest.fixture
def fake_openroad(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "openroad"
    program.write_text(FAKE_OPENROAD)
    program.chmod(0o755)
    inputs = []
    for name in ("tech.lef", "cells.lef", "design.v"):
        (tmp_path / name).write_text("\n")
        inputs.append(tmp_path / name)
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    extra = ("--tech-lef", str(inputs[0]))
    return inputs, environment, extra


def run_fake(tmp_path, fake_openroad, text, code):
    (tech, cells, design), environment, extra = fake_openroad
    environment = dict(environment, FAKE_TEXT=text, FAKE_CODE=str(code))
    return run_check(tmp_path / "work", lefs=[cells], verilog=design, environment=environment, extra=extra)


def test_fake_run_with_report_and_closing_line_passes(tmp_path, fake_openroad):
    code, out = run_fake(tmp_path, fake_openroad, REPORT + CLOSING, 0)
    assert code == 0, out
    assert out.strip().endswith("place_rows PASS")


def test_nonzero_exit_fails(tmp_path, fake_openroad):
    code, out = run_fake(tmp_path, fake_openroad, REPORT + CLOSING, 1)
    assert code != 0
    assert "place_rows FAIL: openroad exited with 1" in out


def test_error_line_fails(tmp_path, fake_openroad):
    error = "[ERROR DPL-0033] detailed placement checks failed.\\n"
    code, out = run_fake(tmp_path, fake_openroad, error + REPORT + CLOSING, 0)
    assert code != 0
    assert "place_rows FAIL: [ERROR DPL-0033]" in out


def test_missing_closing_line_fails(tmp_path, fake_openroad):
    code, out = run_fake(tmp_path, fake_openroad, REPORT, 0)
    assert code != 0
    assert "did not end with 'place_rows: placement legal'" in out


def test_missing_report_line_fails(tmp_path, fake_openroad):
    report = REPORT.replace("place_rows widest cell: hvstahlsdff_probe 89.28 um\\n", "")
    code, out = run_fake(tmp_path, fake_openroad, report + CLOSING, 0)
    assert code != 0
    assert "no 'widest cell' line in the report" in out


def test_missing_openroad_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty))
    code, out = run_check(tmp_path / "work", environment=environment)
    assert code != 0
    assert "place_rows FAIL: openroad is not on PATH" in out
