import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tapcheck  # noqa: E402

CHECK = Path(__file__).resolve().parent / "tapcheck.py"
CASES = Path(__file__).resolve().parents[1] / "tests" / "cases" / "tapcheck"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

# stands in for the kit's runner, copying the named files into its run folder
FAKE_RUNNER = """\
import os, shutil, sys
from pathlib import Path
options = dict(a[2:].split("=", 1) for a in sys.argv[1:] if "=" in a)
base = Path(options["layout"]).name.split(".")[0]
run = Path(options["run_dir"])
for variable, suffix in (("FAKE_NETLIST", "_extracted.cir"), ("FAKE_LOG", ".log")):
    if os.environ.get(variable):
        shutil.copy(os.environ[variable], run / (base + suffix))
sys.exit(int(os.environ.get("FAKE_CODE", "0")))
"""


def run_check(gds, work, environment=None, extra=()):
    command = [PYTHON, str(CHECK), "--gds", str(gds), "--cdl", str(CASES / "hvtap.cdl"),
               "--cell", "hvtap", "--work", str(work), *extra]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    for name, options in (("hvtap.gds", []), ("unlabelled.gds", ["--no-labels"])):
        subprocess.run([PYTHON, str(CASES / "draw_hvtap.py"), str(folder / name), *options], check=True)
    return folder


@pytest.fixture
def fake_kit(tmp_path):
    runner = tmp_path / "pdk" / tapcheck.RUNNER
    runner.parent.mkdir(parents=True)
    runner.write_text(FAKE_RUNNER)
    gds = tmp_path / "hvtap.gds"
    gds.write_bytes(b"\0")
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))
    environment.pop("FAKE_CODE", None)
    return gds, environment


# KIT RUNS

def test_good_cell_passes(drawn, tmp_path):
    code, out = run_check(drawn / "hvtap.gds", tmp_path / "work")
    assert code == 0, out
    assert "ntap1: 1 extracted" in out
    assert "ptap1: 1 extracted" in out
    assert "comparison: netlists match" in out
    assert out.strip().endswith("tapcheck PASS")


def test_unlabelled_cell_fails(drawn, tmp_path):
    code, out = run_check(drawn / "unlabelled.gds", tmp_path / "work")
    assert code != 0
    assert "ntap1: 0 extracted" in out
    assert "ptap1: 0 extracted" in out
    assert "tapcheck FAIL" in out


# INPUTS

def test_missing_gds_fails(tmp_path):
    code, out = run_check(tmp_path / "absent.gds", tmp_path / "work")
    assert code != 0
    assert "tapcheck FAIL: GDS" in out


def test_missing_cdl_fails(fake_kit, tmp_path):
    gds, environment = fake_kit
    command = [PYTHON, str(CHECK), "--gds", str(gds), "--cdl", str(tmp_path / "absent.cdl"),
               "--cell", "hvtap", "--work", str(tmp_path / "work")]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "tapcheck FAIL: CDL" in result.stdout


def test_missing_pdk_root_fails(fake_kit, tmp_path):
    gds, environment = fake_kit
    environment.pop("PDK_ROOT")
    code, out = run_check(gds, tmp_path / "work", environment)
    assert code != 0
    assert "PDK_ROOT is not set" in out


def test_runner_crash_fails(fake_kit, tmp_path):
    gds, environment = fake_kit
    environment.update(FAKE_NETLIST=str(CASES / "extracted_good.cir"), FAKE_LOG=str(CASES / "lvs_match.txt"),
                       FAKE_CODE="3")
    code, out = run_check(gds, tmp_path / "work", environment)
    assert code != 0
    assert "exited with code 3" in out


def test_missing_extracted_netlist_fails(fake_kit, tmp_path):
    gds, environment = fake_kit
    environment.update(FAKE_LOG=str(CASES / "lvs_match.txt"))
    code, out = run_check(gds, tmp_path / "work", environment)
    assert code != 0
    assert "wrote no hvtap_extracted.cir" in out


def test_stale_netlist_is_not_reused(fake_kit, tmp_path):
    gds, environment = fake_kit
    work = tmp_path / "work"
    work.mkdir()
    (work / "hvtap_extracted.cir").write_text((CASES / "extracted_good.cir").read_text())
    environment.update(FAKE_LOG=str(CASES / "lvs_match.txt"))
    code, out = run_check(gds, work, environment)
    assert code != 0
    assert "wrote no hvtap_extracted.cir" in out


def test_garbled_extracted_netlist_fails_on_command_line(fake_kit, tmp_path):
    gds, environment = fake_kit
    environment.update(FAKE_NETLIST=str(CASES / "garbled_text.cir"), FAKE_LOG=str(CASES / "lvs_match.txt"))
    code, out = run_check(gds, tmp_path / "work", environment)
    assert code != 0
    assert "bad parameter" in out


def test_mismatch_fails_unless_comparison_is_off(fake_kit, tmp_path):
    gds, environment = fake_kit
    environment.update(FAKE_NETLIST=str(CASES / "extracted_good.cir"), FAKE_LOG=str(CASES / "lvs_mismatch.txt"))
    code, out = run_check(gds, tmp_path / "strict", environment)
    assert code != 0
    assert "tapcheck FAIL: netlists do not match" in out
    code, out = run_check(gds, tmp_path / "loose", environment, ["--no-compare"])
    assert code == 0, out
    assert "comparison: netlists do not match (not required)" in out


def test_log_without_result_fails(fake_kit, tmp_path):
    gds, environment = fake_kit
    environment.update(FAKE_NETLIST=str(CASES / "extracted_good.cir"), FAKE_LOG=str(CASES / "lvs_no_result.txt"))
    code, out = run_check(gds, tmp_path / "work", environment)
    assert code != 0
    assert "no comparison result" in out


# PARSER

def counts(name):
    return tapcheck.tap_counts((CASES / name).read_text(), "hvtap")


def test_one_of_each_is_counted():
    assert counts("extracted_good.cir") == {"ntap1": 1, "ptap1": 1}


def test_instances_are_expanded():
    text = (CASES / "extracted_hierarchy.cir").read_text()
    assert tapcheck.tap_counts(text, "hvrow") == {"ntap1": 2, "ptap1": 2}
    assert tapcheck.tap_counts(text, "hvtap") == {"ntap1": 1, "ptap1": 1}


def test_two_of_a_kind_is_counted():
    assert counts("extracted_two_ptap1.cir") == {"ntap1": 1, "ptap1": 2}


def test_none_of_a_kind_is_counted():
    assert counts("extracted_no_ntap1.cir") == {"ntap1": 0, "ptap1": 1}


def test_cell_left_out_by_the_kit():
    assert counts("extracted_no_devices.cir") is None


@pytest.mark.parametrize("name", ["garbled_truncated.cir", "garbled_text.cir", "garbled_outside.cir"])
def test_garbled_netlist_is_refused(name):
    with pytest.raises(tapcheck.CheckError):
        counts(name)


def test_undefined_instance_is_refused():
    with pytest.raises(tapcheck.CheckError):
        tapcheck.tap_counts((CASES / "garbled_instance.cir").read_text(), "hvrow")


def test_empty_netlist_is_refused():
    with pytest.raises(tapcheck.CheckError):
        tapcheck.tap_counts("", "hvtap")


def test_comparison_result_is_read():
    assert tapcheck.netlists_match((CASES / "lvs_match.txt").read_text()) is True
    assert tapcheck.netlists_match((CASES / "lvs_mismatch.txt").read_text()) is False
    with pytest.raises(tapcheck.CheckError):
        tapcheck.netlists_match((CASES / "lvs_no_result.txt").read_text())


# THE BUILT CELL

BUILT = Path(__file__).resolve().parents[1] / "build"


def test_built_hvtap_without_its_labels_fails(tmp_path):
    import klayout.db as db

    gds, cdl = BUILT / "gds" / "hvtap.gds", BUILT / "cdl" / "hvtap.cdl"
    assert gds.is_file() and cdl.is_file(), "run make cells first"
    layout = db.Layout()
    layout.read(str(gds))
    text = layout.find_layer(63, 0)
    assert text is not None, "the built hvtap has no labels on the kit's TEXT layer"
    for cell in layout.each_cell():
        cell.shapes(text).clear()
    copy = tmp_path / "hvtap.gds"
    layout.write(str(copy))
    command = [PYTHON, str(CHECK), "--gds", str(copy), "--cdl", str(cdl), "--cell", "hvtap",
               "--work", str(tmp_path / "work")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode != 0, result.stdout
    assert "tapcheck FAIL" in result.stdout
